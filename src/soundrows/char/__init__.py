"""sr16 characteriser"""


class CharError(Exception):
    """A cell that can't be characterised, or a run whose results can't be trusted"""
