"""Datasheet plots from signoff's values tables."""

import argparse
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kemix import datasheet, waves  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LO_FREQUENCIES = (300e6, 350e6, 400e6, 450e6, 500e6)
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SIZE = (5.0, 3.2)
DPI = 100

GAIN_MIN_DB = 24
S11_MAX_DB = -9
NF_MAX_DB = 6
HRR_MIN_DB = 60
PHASE_SIGMA_MAX_DEG = 0.6666

CELL_WORDS = {"tia": "TIAs", "gm_cell": "Gm cell"}


def shown_folder(path):
    """The signoff output folder that holds path (FOLDER/spec/values.csv), or path itself."""
    path = os.path.abspath(path)
    folder, name = os.path.split(path)
    if name == "values.csv" and os.path.basename(folder) == "spec":
        path = os.path.dirname(folder)
    return os.path.relpath(path, datasheet.ROOT)


def source(path, config):
    """Where a values table's figures come from and which run folder, for a title."""
    folder = datasheet.run_folder(path)
    origin = datasheet.netlist_origin(folder, datasheet.library_cells(config), CELL_WORDS)
    return f"{origin} ({os.path.relpath(folder, datasheet.ROOT)})"


def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI)
    return figure, axes


def finish(figure, title, out, name):
    lines = textwrap.wrap(title, 100)
    figure.suptitle("\n".join(lines), fontsize=7)
    figure.tight_layout(rect=(0, 0, 1, 1 - 0.045 * len(lines)))
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def limit_line(axes, value, text):
    axes.axhline(value, color="black", linestyle="--", linewidth=1, label=text)


def plot_sweep(args):
    table = datasheet.lo_sweep(args.sweep, args.sweep_config, CORNERS, LO_FREQUENCIES)
    figure, (gain_axes, s11_axes) = new_figure(2)
    megahertz = [flo / 1e6 for flo in LO_FREQUENCIES]
    for corner in CORNERS:
        gains = [table[(corner, flo)][0] for flo in LO_FREQUENCIES]
        reflections = [table[(corner, flo)][1] for flo in LO_FREQUENCIES]
        gain_axes.plot(megahertz, gains, "o-", color=COLOURS[corner], markersize=3, label=corner)
        s11_axes.plot(megahertz, reflections, "o-", color=COLOURS[corner], markersize=3, label=corner)
    limit_line(gain_axes, GAIN_MIN_DB, "limit")
    limit_line(s11_axes, S11_MAX_DB, "limit")
    gain_axes.set_ylabel("gain, worst pair (dB)")
    s11_axes.set_ylabel("S11 (dB)")
    for axes in (gain_axes, s11_axes):
        axes.set_xlabel("LO frequency (MHz)")
        axes.set_xticks(megahertz)
        axes.grid(alpha=0.3)
    gain_axes.legend(fontsize=7)
    title = f"Tone 10 MHz above the LO, {source(args.sweep, args.sweep_config)}"
    return finish(figure, title, args.out, "lo_sweep.png")


def plot_noise(args):
    figures = ("noise.nf_dsb_db", "noise.nf_primary_db")
    table = datasheet.per_corner(args.noise, args.noise_config, figures, CORNERS)
    figure, axes = new_figure()
    places = range(len(CORNERS))
    labels = {"noise.nf_dsb_db": "both paths, model's weights", "noise.nf_primary_db": "primary path alone"}
    markers = {"noise.nf_dsb_db": "o", "noise.nf_primary_db": "s"}
    for name in figures:
        axes.plot(places, [table[name][corner] for corner in CORNERS], markers[name], label=labels[name])
    limit_line(axes, NF_MAX_DB, "limit")
    axes.set_xticks(list(places), CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.5)
    axes.set_ylim(0, NF_MAX_DB + 1)
    axes.set_xlabel("corner")
    axes.set_ylabel("DSB NF estimate at 10 MHz IF (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    title = (f"Estimate from .noise on a time-invariant equivalent, paths combined by the model's weights, "
             f"{source(args.noise, args.noise_config)}")
    return finish(figure, title, args.out, "noise_figure.png")


def plot_hrr(args):
    # signoff judges a stretch row with no corners of its own at tt only, so the values
    # before the equalizer may be there alone
    after_figures = [name for name in datasheet.HRR_FIGURES if name.endswith("_eq_db")]
    before_figures = [name for name in datasheet.HRR_FIGURES if name.endswith("_primary_db")]
    table = datasheet.per_sample(args.hrr, args.hrr_config, after_figures, CORNERS, args.samples)
    before_corners = [corner for corner in CORNERS
                      if datasheet.has_samples(args.hrr, args.hrr_config, before_figures, corner)]
    table.update(datasheet.per_sample(args.hrr, args.hrr_config, before_figures, before_corners, args.samples))
    figure, axes_pair = new_figure(2)
    for axes, harmonic in zip(axes_pair, (3, 5)):
        for corner_index, corner in enumerate(CORNERS):
            before = table[f"hrr.hrr{harmonic}_primary_db"].get(corner, [])
            after = table[f"hrr.hrr{harmonic}_eq_db"][corner]
            axes.plot([corner_index - 0.15] * len(before), before, "o", markersize=3, markerfacecolor="none",
                      color="tab:gray", label="primary path alone" if corner_index == 0 else None)
            axes.plot([corner_index + 0.15] * len(after), after, "o", markersize=3,
                      color="tab:blue", label="equalized" if corner_index == 0 else None)
        limit_line(axes, HRR_MIN_DB, "limit, equalized")
        axes.set_xticks(range(len(CORNERS)), CORNERS)
        axes.set_xlim(-0.5, len(CORNERS) - 0.5)
        axes.set_xlabel("corner")
        axes.set_ylabel(f"HRR{harmonic} (dB)")
        axes.grid(alpha=0.3)
    axes_pair[0].legend(fontsize=6.5)
    title = f"Model, {args.samples} mismatch samples at each corner ({shown_folder(args.hrr)})"
    return finish(figure, title, args.out, "hrr.png")


# the lo_timing rows' points: the deck's default 400 MHz LO at tt, and 500 MHz at each corner
LO_TIMING_POINTS = (("tt", {}, "tt, 400 MHz", "tab:gray"),
                    *((corner, {"flo": 500e6}, f"{corner}, 500 MHz", COLOURS[corner]) for corner in CORNERS))


def plot_lo_timing(args):
    figure, axes = new_figure()
    places = range(len(datasheet.PHASES))
    width = 0.8 / len(LO_TIMING_POINTS)
    for index, (corner, conditions, label, colour) in enumerate(LO_TIMING_POINTS):
        sigma = datasheet.phase_sigma(args.lo_timing, args.lo_timing_config, corner, args.samples,
                                      **conditions)
        shift = (index - (len(LO_TIMING_POINTS) - 1) / 2) * width
        axes.bar([place + shift for place in places],
                 [sigma[phase] for phase in datasheet.PHASES], color=colour, width=width, label=label)
    limit_line(axes, PHASE_SIGMA_MAX_DEG, "limit 0.6666 deg (3 sigma 2 deg)")
    axes.set_xticks(list(places), list(datasheet.PHASES))
    axes.set_ylim(0, 1.0)
    axes.set_xlabel("LO phase (p primary, s secondary, nominal deg)")
    axes.set_ylabel("sigma of pulse centre (deg)")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=6, loc="upper left", ncol=3)
    title = (f"{args.samples} mismatch samples at each point, "
             f"{source(args.lo_timing, args.lo_timing_config)}")
    return finish(figure, title, args.out, "lo_phase_sigma.png")


def at_root(path):
    return os.path.join(datasheet.ROOT, path)


PLOTS = {"sweep": plot_sweep, "noise": plot_noise, "hrr": plot_hrr, "lo_timing": plot_lo_timing}


def arguments(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's PNG plots from signoff's values.csv files.")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"plots to write, from {', '.join(PLOTS)}")
    parser.add_argument("--out", default=at_root("doc"))
    parser.add_argument("--samples", type=int, default=20, help="mismatch samples at each corner")
    parser.add_argument("--sweep", default=at_root("build/sheet/sweep/spec/values.csv"))
    parser.add_argument("--sweep-config", default="bench/sweep.toml")
    parser.add_argument("--noise", default=at_root("build/sheet/noise/spec/values.csv"))
    parser.add_argument("--noise-config", default="bench/sweep.toml")
    parser.add_argument("--hrr", default=at_root("build/sheet/hrr/spec/values.csv"))
    parser.add_argument("--hrr-config", default="bench/sweep.toml")
    parser.add_argument("--lo-timing", default=at_root("build/sheet/lo_timing/spec/values.csv"))
    parser.add_argument("--lo-timing-config", default="signoff/kemix.toml")
    args = parser.parse_args(argv)
    chosen = [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown or not chosen:
        parser.error(f"--only takes some of {', '.join(PLOTS)}, not {args.only!r}")
    args.only = chosen
    return args


def main(argv=None):
    args = arguments(argv)
    failed = 0
    for name in args.only:
        # every plot is tried, so one missing table does not hold back the others
        try:
            path = PLOTS[name](args)
        except (datasheet.DatasheetError, waves.MeasurementError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{name}: {path} ({os.path.getsize(path) // 1024} kB)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
