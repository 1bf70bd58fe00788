"""A scan case with integers, names and strings only: it must pass. The text 0.74 here is no number."""

from jetway import rules as r
from jetway.template import T

SITES = 3
LABEL = "w=0.74u"


def centre(a, b):
    return r.snap((a + b) / 2)


def tracks():
    return [T.track_y[k] for k in range(1, T.tracks - 1)]
