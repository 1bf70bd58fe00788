"""Bisection of a constraint's edge."""

from . import grids
from .sim import CharacterisationError


def check(low, high, steps=grids.BISECTION_STEPS, what="bisection"):
    """Raise for a bracket out of order or a step count past the limit."""
    if not low < high:
        raise CharacterisationError(f"{what}: bracket {low:g} to {high:g} is not in rising order")
    if steps > grids.BISECTION_STEPS:
        raise CharacterisationError(f"{what}: {steps} steps is past the limit of {grids.BISECTION_STEPS}")


def edge(works, low, high, steps=grids.BISECTION_STEPS, what="bisection"):
    """The bracket's end that works after halving it steps times; works(x) is True where the cell
    works. A bracket out of order, past the step count, or with the same verdict at both ends fails."""
    check(low, high, steps, what)
    at_low, at_high = bool(works(low)), bool(works(high))
    if at_low == at_high:
        raise CharacterisationError(f"{what}: bracket {low:g} to {high:g} holds no edge "
                                    f"(the cell {'works' if at_low else 'fails'} at both ends)")
    for _ in range(steps):
        middle = (low + high) / 2
        if bool(works(middle)) == at_high:
            high = middle
        else:
            low = middle
    return high if at_high else low
