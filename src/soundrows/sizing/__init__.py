"""Device sizing studies of sr16"""

# Documents that make studies writes, which a run does not count as changes to its commit
STUDY_OUTPUTS = ("doc/sizing.md", "doc/inv_2.md", "doc/and2_1.md", "doc/circuits.md")


class SizingError(Exception):
    """A study that can't run, or a run whose figures can't be trusted"""
