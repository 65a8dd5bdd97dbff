"""The secondary offset that the model carries at 300 MHz, from the LO transient of the
drawn core at the corner, with the model's HRR on the primary path alone and after an
equalizer built from the model's own signature (the figure that a delay fault moves)."""

import sys

import numpy as np

from kemix import hrr, model, model_blocks, spice
from kemix.report import figure, note

FLO = 300e6


def main():
    env = spice.environment()
    folder = env["folder"]
    model_blocks.run(env, FLO, analyses=("blocks", "lo"))
    values = model.parameters(folder, FLO, env["vdd"], env["temp"])

    wanted, log = model.run_tones(folder, "wanted", values, [(FLO + model.FIF, hrr.INTERFERER_EMF, 0.0)], 1,
                                  hrr.RECORD)
    offset = model.logged(log, "secondary_offset_deg")
    signature = model.tone_amplitude(wanted, model.FIF)
    primary_alone = np.array([signature[0], signature[1], 0, 0])
    for order in (3, 5):
        interferer, _ = model.run_tones(folder, f"hm{order}", values,
                                        [(order * FLO + model.FIF, hrr.INTERFERER_EMF, 0.0)], 1 + order,
                                        hrr.RECORD)
        weights = hrr.mmse_weights(hrr.covariance(interferer), signature)
        before, after = hrr.before_and_after(wanted, interferer, weights, primary_alone)
        note(f"HRR{order} at 300 MHz on the model: {before:.1f} dB on the primary path alone, "
             f"{after:.1f} dB after an equalizer with the model's own signature")
    figure("offset_deg", offset)
    return 0


if __name__ == "__main__":
    sys.exit(main())
