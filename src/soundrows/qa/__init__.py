"""QA kit: is a cell library fit to place"""
