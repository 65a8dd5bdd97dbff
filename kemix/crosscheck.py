"""Conversion gain of each pair on the model, with the corner's block parameters, against
the whole-receiver transient on transistors at the same corner."""

import math
import sys

from kemix import model, model_blocks, receiver, spice, testmode
from kemix.report import figure, note

EMF = 2e-3                       # the receiver bench's -50 dBm
RECORD = 8000


def gain_errors(model_gains, transistor_gains):
    """Model minus transistors for every pair, in dB. Both maps must hold every pair."""
    missing = [pair for pair in model.PAIRS if pair not in model_gains or pair not in transistor_gains]
    if missing:
        raise KeyError(f"no gain for {', '.join(missing)}")
    return {pair: model_gains[pair] - transistor_gains[pair] for pair in model.PAIRS}


def main():
    env = spice.environment()
    folder = env["folder"]
    model_blocks.run(env, receiver.LO_HZ, analyses=("blocks", "lo"))
    values = model.parameters(folder, receiver.LO_HZ, env["vdd"], env["temp"])
    outputs, _ = model.run_tones(folder, "wanted", values, [(receiver.RF_HZ, EMF, 0.0)], 1, RECORD)
    amplitudes = model.tone_amplitude(outputs, receiver.IF_HZ)
    model_gains = {pair: 20 * math.log10(abs(value) / (EMF / 2))
                   for pair, value in zip(model.PAIRS, amplitudes)}

    transistor_gains = testmode.run_rf_tone(env)["gain_db"]
    errors = gain_errors(model_gains, transistor_gains)
    for pair in model.PAIRS:
        note(f"{pair}: model {model_gains[pair]:.2f} dB, transistors {transistor_gains[pair]:.2f} dB")
    figure("gain_error_db", max(abs(value) for value in errors.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
