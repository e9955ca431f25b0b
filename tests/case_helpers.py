# ============================================================================
# case_helpers.py  parametrized cases with listed misses
# ============================================================================

import pytest


def listed_miss(reason):
    # only a failed assertion is the listed miss, so a run that breaks still fails
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"listed miss: {reason}")


def cases(points, quantities, misses):
    """(point, quantity) parameters, each listed miss marked as a strict xfail."""
    found = []
    for point in points:
        for quantity in quantities:
            reason = misses.get((point, quantity))
            marks = [listed_miss(reason)] if reason else []
            found.append(pytest.param(point, quantity, marks=marks, id=f"{point}-{quantity}"))
    return found
