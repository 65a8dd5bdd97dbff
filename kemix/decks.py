"""Deck files under bench/ with {{name}} placeholders, filled in by the command benches."""

import os
import re

from kemix.spice import ROOT
from kemix.waves import MeasurementError

PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


def fill(text, values):
    """Replace every {{name}} in text. A placeholder with no value, or a value with no
    placeholder, is an error, so a deck and its command cannot drift apart silently."""
    names = set(PLACEHOLDER.findall(text))
    missing = sorted(names - set(values))
    unused = sorted(set(values) - names)
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    if unused:
        raise MeasurementError(f"the deck has no placeholder for {', '.join(unused)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def load(path, values):
    """A deck under the project's root, filled in."""
    try:
        with open(os.path.join(ROOT, path)) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    return fill(text, values)

