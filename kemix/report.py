"""Printing figures the way signoff reads them."""

import math
import sys


def figure(name, value, stream=None):
    """Print one figure as 'name = number'. A value that is not finite is an error."""
    if value is None or not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    print(f"{name} = {value:.6g}", file=stream or sys.stdout)


def note(text, stream=None):
    print(f"note: {text}", file=stream or sys.stdout)
