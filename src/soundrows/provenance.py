"""Commit that a report was made on"""

import subprocess


class ProvenanceError(Exception):
    pass


def commit(root=".", leave_out=()):
    """Short hash of HEAD, marked when tracked files other than LEAVE_OUT differ from it"""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise ProvenanceError("git rev-parse failed: " + result.stderr.strip())
    excluded = [f":(exclude){path}" for path in leave_out]
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", *excluded],
                           cwd=root, capture_output=True, text=True)
    if dirty.returncode != 0:
        raise ProvenanceError("git status failed: " + dirty.stderr.strip())
    return result.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
