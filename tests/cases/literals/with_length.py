"""A scan case that holds length literals: each one must be flagged, whatever surrounds it."""

from jetway import rules as r

WIDTH = 0.74


def place(x, w=1.12):
    return r.snap(x + 0.12), -0.045


def centre(a, b):
    return (a + b) * 0.5


def smallest():
    return 1e-06
