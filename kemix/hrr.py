"""HRR of one mismatch sample on the model, before and after the MMSE equalizer.

The sample's block decks give the model's parameters and the test-mode readings; a
second LO transient with the mismatch switched off gives the nominal phases. cs takes
its magnitudes from the test mode and its phases from the model with the nominal LO,
Ru comes from the model's outputs with the interferer and noise alone, and h = Ru^-1 cs.
"""

import math
import os
import sys

import numpy as np

from kemix import model, model_blocks, spice, testmode, waves
from kemix.report import figure, note

FLO = 400e6
FIF = model.FIF
INTERFERER_EMF = 0.02            # -30 dBm available from 50 ohm
RECORD = 8000                    # model samples per run, 100 us


def mmse_weights(covariance, signature):
    """h = Ru^-1 cs for a real covariance and a complex signature."""
    covariance = np.asarray(covariance, dtype=float)
    if covariance.shape != (4, 4) or not np.allclose(covariance, covariance.T):
        raise waves.MeasurementError("Ru must be a symmetric 4 x 4 matrix")
    return np.linalg.solve(covariance, np.asarray(signature, dtype=complex))


def covariance(outputs):
    return outputs.T @ outputs / outputs.shape[0]


def equalized(outputs, weights):
    """x = h^H u for every sample."""
    return outputs @ np.conj(np.asarray(weights, dtype=complex))


def side_amplitudes(signal, frequency, sample_rate=model.SAMPLE_RATE):
    """Amplitudes of a complex signal's components at +frequency and -frequency."""
    column = np.column_stack([signal, np.conj(signal)])
    plus, minus = model.tone_amplitude(column, frequency, sample_rate)
    return abs(plus) / 2, abs(minus) / 2


def rejection_db(wanted, interferer, frequency, sample_rate=model.SAMPLE_RATE):
    """The wanted tone's gain on its own side of the equalized output against the
    interferer's gain on both sides, from runs at the same input level."""
    wanted_plus, wanted_minus = side_amplitudes(wanted, frequency, sample_rate)
    plus, minus = side_amplitudes(interferer, frequency, sample_rate)
    leak = math.hypot(plus, minus)
    if wanted_plus <= wanted_minus:
        raise waves.MeasurementError("the wanted tone is not on its own side of the output")
    if leak <= 0:
        raise waves.MeasurementError("the interferer gives no output at all")
    return 20 * math.log10(wanted_plus / leak)


def snr_db(wanted, noise, frequency, sample_rate=model.SAMPLE_RATE):
    """The wanted tone's power on its own side of an equalized output against the power
    of the same output with noise alone."""
    wanted_plus, _ = side_amplitudes(wanted, frequency, sample_rate)
    power = float(np.mean(np.abs(noise) ** 2))
    if power <= 0:
        raise waves.MeasurementError("an output with no noise")
    return 10 * math.log10(wanted_plus ** 2 / power)


def signature(readings, open_voltage, nominal_phasors):
    """cs: each pair's gain magnitude from the test mode, its phase from the nominal LO."""
    derived = testmode.derive(readings, open_voltage)
    gains = derived["pair_gain"]
    return np.array([gains[pair] * np.exp(1j * np.angle(nominal_phasors[index]))
                     for index, pair in enumerate(model.PAIRS)]), derived


def before_and_after(wanted, interferer, weights, primary_alone, frequency=FIF):
    """HRR on the primary path alone and with the equalizer's weights."""
    return (rejection_db(equalized(wanted, primary_alone), equalized(interferer, primary_alone), frequency),
            rejection_db(equalized(wanted, weights), equalized(interferer, weights), frequency))


def main():
    env = spice.environment()
    folder = env["folder"]
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))

    model_blocks.run(env, FLO)
    values = model.parameters(folder, FLO, env["vdd"], env["temp"])
    readings, open_voltage = model_blocks.test_readings(folder)

    nominal = os.path.join(folder, "nominal")
    os.makedirs(nominal, exist_ok=True)
    header = model_blocks.nominal_header(env["header"], nominal)
    spice.run(model_blocks.nominal_deck(env, FLO, header), "nominal_lo", nominal)
    table = waves.read_wrdata(os.path.join(nominal, "lo.dat"), model_blocks.LO_COLUMNS)
    nominal_values = dict(values, windows=model_blocks.windows(table, FLO, env["vdd"]))

    nominal_outputs, _ = model.run_tones(folder, "wanted_phase", nominal_values,
                                         [(FLO + FIF, INTERFERER_EMF, 0.0)], seed, RECORD)
    cs, derived = signature(readings, open_voltage, model.tone_amplitude(nominal_outputs, FIF))
    note("cs magnitudes from the test mode, phases from the model with the nominal LO: " +
         ", ".join(f"{pair} {abs(value):.1f} at {math.degrees(np.angle(value)):.1f} deg"
                   for pair, value in zip(model.PAIRS, cs)))

    wanted, log = model.run_tones(folder, "wanted", values, [(FLO + FIF, INTERFERER_EMF, 0.0)], seed, RECORD)
    quiet, _ = model.run_tones(folder, "noise", values, [], seed + 1, RECORD)
    note(f"the model's secondary offset {model.logged(log, 'secondary_offset_deg'):.2f} deg")
    primary_alone = np.array([cs[0], cs[1], 0, 0])
    for order in (3, 5):
        # Ru and the judged interferer run have their own noise seeds, so that the null
        # is not fitted to the very noise it is judged with
        tone = [(order * FLO + FIF, INTERFERER_EMF, 0.0)]
        training, _ = model.run_tones(folder, f"hm{order}_ru", values, tone, seed + 1000 * order, RECORD)
        interferer, _ = model.run_tones(folder, f"hm{order}", values, tone, seed + 1000 * order + 1, RECORD)
        weights = mmse_weights(covariance(training), cs)
        before, after = before_and_after(wanted, interferer, weights, primary_alone)
        change = (snr_db(equalized(wanted, weights), equalized(quiet, weights), FIF)
                  - snr_db(equalized(wanted, primary_alone), equalized(quiet, primary_alone), FIF))
        note(f"HRR{order}: {before:.1f} dB on the primary path alone, {after:.1f} dB after the equalizer; "
             f"the equalizer changes the wanted tone's SNR by {change:+.1f} dB (model)")
        figure(f"hrr{order}_primary_db", before)
        figure(f"hrr{order}_eq_db", after)
        figure(f"hrr{order}_snr_change_db", change)
    return 0


if __name__ == "__main__":
    sys.exit(main())
