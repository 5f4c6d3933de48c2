"""QA input errors"""


class InputError(ValueError):
    """An input that can't be read, or a check that can't run; the kit exits 2"""
