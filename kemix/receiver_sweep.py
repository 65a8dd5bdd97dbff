"""Whole-receiver figures at the LO frequency the sweep's row sets (bench/receiver_sweep.sp)."""

import os
import sys

from kemix import receiver, waves


def frequencies(lo_hz, window=receiver.WINDOW):
    """RF and IF frequencies for an LO at lo_hz, with the tone IF above the LO.

    The phasors are plain Fourier sums, so the window must hold whole periods of the
    LO, the tone and the IF, or the other tones leak into each figure.
    """
    if not lo_hz > 0:
        raise waves.MeasurementError(f"LO frequency {lo_hz!r} is not positive")
    rf_hz = lo_hz + receiver.IF_HZ
    span = window[1] - window[0]
    for name, hertz in (("LO", lo_hz), ("RF", rf_hz), ("IF", receiver.IF_HZ)):
        periods = span * hertz
        if abs(periods - round(periods)) > 1e-6 * periods:
            raise waves.MeasurementError(
                f"the {span * 1e9:g} ns window holds {periods:.4f} {name} periods at a "
                f"{lo_hz / 1e6:g} MHz LO, not a whole number")
    return rf_hz, receiver.IF_HZ


def lo_from_environment(environment):
    text = environment.get("SIGNOFF_FLO")
    if text is None:
        raise waves.MeasurementError("SIGNOFF_FLO is not set: the bench's rows must give flo")
    try:
        return float(text)
    except ValueError as error:
        raise waves.MeasurementError(f"SIGNOFF_FLO is not a number: {text!r}") from error


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    rf_hz, if_hz = frequencies(lo_from_environment(os.environ))
    table = waves.read_wrdata(os.path.join(folder, "receiver.dat"), receiver.COLUMNS)
    receiver.report(receiver.measure(table, supply, rf_hz=rf_hz, if_hz=if_hz))
    return 0


if __name__ == "__main__":
    sys.exit(main())
