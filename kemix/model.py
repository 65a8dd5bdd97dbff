"""Parameters of the real-number model from one sample's block simulations, and runs
of the model built by `make model`."""

import math
import os
import subprocess
import sys

import numpy as np

from kemix import model_blocks, noise, noise_bench, spice, waves

BINARY = os.path.join(spice.ROOT, "build", "model", "kemix_run")
SAMPLE_RATE = 80e6
FIF = 10e6
RS = 50.0
PAIRS = ["primary I", "primary Q", "secondary I", "secondary Q"]


def parameters(folder, flo, vdd, temperature):
    """The model's parameters from the files the block deck wrote in folder."""
    table = waves.read_wrdata(os.path.join(folder, "lo.dat"), model_blocks.LO_COLUMNS)
    edges = model_blocks.windows(table, flo, vdd)
    offset = (np.mean(edges["s0"]) - np.mean(edges["p0"])) / flo
    blocks = noise_bench.blocks_from_runs(folder, temperature, offset)
    g_rf, c_rf = model_blocks.rf_node_admittance(folder)
    c_gmo = model_blocks.gmo_capacitance(folder, blocks.gm(model_blocks.RF_HZ), blocks.gm_rout)
    (c_in_primary, g_in_primary), (c_in_secondary, g_in_secondary) = \
        model_blocks.tia_input_capacitance(folder)
    total, _, _ = noise.noise_matrices(blocks, order=301)
    return {
        "flo_hz": flo, "rs_ohm": RS, "rsw_ohm": blocks.rsw, "g_rf_s": g_rf, "c_rf_f": c_rf,
        "gm_rout_ohm": blocks.gm_rout, "c_gmo_f": c_gmo, "c_in_primary_f": c_in_primary,
        "c_in_secondary_f": c_in_secondary, "g_in_primary_s": g_in_primary,
        "g_in_secondary_s": g_in_secondary, "gm_test_s": blocks.gm(1e6).real,
        "zd_primary": blocks.zd_primary, "zc_primary": blocks.zc_primary,
        "zt_primary": blocks.zt_primary, "zd_secondary": blocks.zd_secondary,
        "zc_secondary": blocks.zc_secondary, "zt_secondary": blocks.zt_secondary,
        "gm_1": blocks.gm(flo + FIF), "gm_3": blocks.gm(3 * flo + FIF), "gm_5": blocks.gm(5 * flo + FIF),
        "windows": edges, "noise": np.real(total),
    }


def write(values, tones, path, seed=1, sample_rate=SAMPLE_RATE, note=""):
    """The parameter file. tones: (frequency, EMF amplitude, phase) each."""
    lines = ["# kemix model parameters, written by kemix.model" + (f": {note}" if note else ""),
             f"sample_rate_hz {sample_rate:.10g}", f"seed {int(seed)}"]
    for name, value in values.items():
        if name in ("windows", "noise"):
            continue
        if isinstance(value, complex):
            lines.append(f"{name} {value.real:.10g} {value.imag:.10g}")
        else:
            lines.append(f"{name} {float(value):.10g}")
    for phase, edges in values["windows"].items():
        lines.append(f"window_{phase} " + " ".join(f"{edge:.10g}" for edge in edges))
    psd = values["noise"]
    for row in range(4):
        for column in range(row, 4):
            lines.append(f"noise {row} {column} {psd[row][column]:.10g}")
    for frequency, emf, phase in tones:
        lines.append(f"tone {frequency:.10g} {emf:.10g} {phase:.10g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(parameter_path, samples, output_path, hold=False, force=0):
    """Run the built model and return its four outputs (samples x 4) and its log."""
    if not os.access(BINARY, os.X_OK):
        raise waves.MeasurementError(f"{BINARY} is missing: run make model first")
    command = [BINARY, f"+model_params={parameter_path}", f"+model_out={output_path}",
               f"+samples={int(samples)}"]
    if hold:
        command += ["+hold", f"+force={force:08b}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise waves.MeasurementError(f"the model failed: {result.stdout.strip()[-400:]} "
                                     f"{result.stderr.strip()[-400:]}")
    outputs = np.loadtxt(output_path, ndmin=2)
    if outputs.shape != (int(samples), 4) or not np.all(np.isfinite(outputs)):
        raise waves.MeasurementError(f"the model wrote {outputs.shape} values, not {samples} x 4")
    return outputs, result.stdout


def run_tones(folder, name, values, tones, seed=1, samples=8000):
    """Write NAME.params in folder for these tones and run the model over `samples`;
    returns its outputs and its log."""
    path = os.path.join(folder, f"{name}.params")
    write(values, tones, path, seed=seed)
    return run(path, samples, os.path.join(folder, f"{name}.out"))


def logged(log, name):
    """A value the model printed as 'model: ... name = value'."""
    found = [line for line in log.splitlines() if line.startswith("model:") and f" {name} = " in line]
    if len(found) != 1:
        raise waves.MeasurementError(f"the model printed {len(found)} lines of {name}")
    return float(found[0].split("=")[1])


def tone_amplitude(outputs, frequency, sample_rate=SAMPLE_RATE):
    """Complex amplitudes of a tone at `frequency` (positive and negative) in the complex
    signal of each column, over whole tone periods."""
    count = outputs.shape[0]
    per_period = sample_rate / abs(frequency)
    whole = int(math.floor(count / per_period) * per_period + 1e-6)
    if whole < per_period:
        raise waves.MeasurementError("the record is shorter than one tone period")
    time = np.arange(whole) / sample_rate
    kernel = np.exp(-2j * math.pi * frequency * time)
    return 2 * (outputs[:whole] * kernel[:, None]).mean(axis=0)


def main(argv):
    """Write a parameter file from a folder of block runs: FOLDER FLO VDD TEMP OUT
    RATE TONE_HZ EMF (the sequencer testbench's file comes from this)."""
    if len(argv) != 8:
        raise SystemExit("usage: python3 -m kemix.model FOLDER FLO VDD TEMP OUT RATE TONE_HZ EMF")
    folder, flo, vdd, temperature, path, rate, tone, emf = argv
    values = parameters(folder, float(flo), float(vdd), float(temperature))
    write(values, [(float(tone), float(emf), 0.0)], path, sample_rate=float(rate),
          note=f"python3 -m kemix.model {' '.join(argv)}, FOLDER holding the block deck's files "
               "(kemix.model_blocks) of one run")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
