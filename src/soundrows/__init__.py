"""sound-rows: the sr16 cell library and its QA kit"""
