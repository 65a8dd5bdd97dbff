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


def parts(path, values):
    """The circuit lines and the control lines of a filled deck, for another deck to
    hold: the circuit without its title and its includes of the corner's header and
    netlist, the control lines without .control and .endc."""
    lines = load(path, values).splitlines(keepends=True)
    circuit, control = [], None
    for line in lines[1:]:
        lowered = line.strip().lower()
        if control is None:
            if lowered.startswith(".control"):
                control = []
            elif not (lowered.startswith(".include") and line.split()[1:] in (
                    [str(values.get("header"))], [str(values.get("netlist"))])):
                circuit.append(line)
        elif lowered.startswith(".endc"):
            return "".join(circuit), "".join(control)
        else:
            control.append(line)
    raise MeasurementError(f"{path} has no complete control block")
