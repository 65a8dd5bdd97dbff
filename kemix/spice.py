"""Writing and running ngspice decks for command benches."""

import os
import re
import subprocess
import sys

from kemix.waves import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def top_level():
    """circuit/kemix.spice without its .include lines, for decks that get the leaf
    cells from signoff's netlist."""
    with open(os.path.join(ROOT, "circuit", "kemix.spice")) as handle:
        return "".join(line for line in handle if not line.lower().startswith(".include"))


def environment():
    """The corner's header, netlist, supply, temperature and run folder from signoff."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": os.environ["SIGNOFF_DIR"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
        }
    except KeyError as error:
        raise MeasurementError(f"not run by signoff: {error} is not set") from error


def run_folder(argv):
    """The run folder named on the command line, or else by signoff, made absolute and
    created. None, with the reason on stderr, when there is neither."""
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return None
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    return folder


def deck_from_bench(bench, env):
    """A bench deck with its .include of the circuit replaced by the corner's models,
    the cells and the top level."""
    with open(os.path.join(ROOT, bench)) as handle:
        text = handle.read()
    lines = text.splitlines(keepends=True)
    body = []
    replaced = False
    for line in lines[1:]:
        if re.match(r"\.include\s+circuit/", line, re.IGNORECASE):
            if not replaced:
                body.append(f".include {env['header']}\n.include {env['netlist']}\n")
                body.append(top_level())
                replaced = True
            continue
        body.append(line)
    if not replaced:
        raise MeasurementError(f"{bench} includes no circuit")
    text = lines[0] + "".join(body)
    return text


def run(deck_text, name, folder):
    """Run one deck in batch mode in folder. A simulation error is fatal."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|simulation interrupted|aborted|singular", line, re.IGNORECASE)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit {result.returncode}"
        raise MeasurementError(f"ngspice failed on {name}: {detail} (see {log})")
    return text


def subckt_defaults(cell):
    """The default parameter assignments on a cell's .subckt line in circuit/CELL.spice."""
    with open(os.path.join(ROOT, "circuit", f"{cell}.spice")) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == cell:
            return dict(field.split("=", 1) for field in fields[2:] if "=" in field)
    raise MeasurementError(f"no .subckt {cell} in circuit/{cell}.spice")


def instance_parameters(instance):
    """Every parameter of one instance in circuit/kemix.spice: its cell's defaults with
    the instance's own assignments over them, so that a copy of the cell in a bench
    never falls back on defaults of its own."""
    with open(os.path.join(ROOT, "circuit", "kemix.spice")) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance.lower():
            cell = [field for field in fields if "=" not in field][-1].lower()
            parameters = subckt_defaults(cell)
            parameters.update(field.split("=", 1) for field in fields if "=" in field)
            return " ".join(f"{name}={value}" for name, value in parameters.items())
    raise MeasurementError(f"no instance {instance} in circuit/kemix.spice")
