"""Device sizing studies of sr16"""


class SizingError(Exception):
    """A study that can't run, or a run whose figures can't be trusted"""
