"""Plots for the datasheet and README, from a bench's waveform files.

    python3 -m arclume.plot frame RUN_FOLDER OUT.png
    python3 -m arclume.plot range OUT.png RUN_FOLDER [RUN_FOLDER ...]

`frame` draws OUT and VREF through power-up, calibration and the frames of the `frame` bench, with
the logic's S2 and cal_done beneath. `range` draws OUT above dark against the frame's charge, one
curve a run folder of the `range` bench (a corner each). Both read the same wrdata files that the
benches' figures come from, through arclume.measure.readout.
"""

import os
import sys

from arclume.measure import readout
from arclume.measure.waveform import WaveformError, column, read_wrdata

# What the channel benches simulate (signoff/arclume.toml): the drawn core extracted, the rest schematic.
VIEW = "core extracted"


def plot_frame(wave, title, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = column(wave, "time") * 1e6
    fig, (ax, axl) = plt.subplots(2, 1, figsize=(8, 4.6), sharex=True,
                                  gridspec_kw={"height_ratios": [3, 1]})
    ax.plot(t, column(wave, "v(out)"), lw=0.8, label="OUT")
    ax.plot(t, column(wave, "v(vrefc)"), lw=0.8, ls="--", label="VREF")
    ax.set_ylabel("V")
    ax.set_title(title, fontsize=9)
    ax.legend(loc="upper left", fontsize=8)
    ax.grid(alpha=0.3)
    axl.plot(t, column(wave, "v(s2)"), lw=0.7, label="s2")
    axl.plot(t, column(wave, "v(cal_done)") + 2.0, lw=0.7, label="cal_done (+2 V)")
    axl.set_xlabel("time (us)")
    axl.set_ylabel("1.8 V logic")
    axl.legend(loc="upper right", fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def plot_range(folders, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 4))
    for folder in folders:
        wave = read_wrdata(os.path.join(folder, "range.txt"))
        fr = readout.frames(wave, readout.calibration(wave)["t_done"])
        q = [f[0] * 1e15 for f in fr]
        out = [f[1] - fr[0][1] for f in fr]
        ax.plot(q, out, "o-", ms=3, lw=0.8, label=os.path.basename(os.path.normpath(folder)))
    ax.axhline(readout.SPAN_V, color="grey", lw=0.6, ls="--")
    ax.set_xlabel("charge per frame (fC)")
    ax.set_ylabel("OUT - dark (V)")
    ax.set_title(f"range bench, {VIEW}: OUT above dark against charge", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


USAGE = ("usage: python3 -m arclume.plot frame RUN_FOLDER OUT.png\n"
         "       python3 -m arclume.plot range OUT.png RUN_FOLDER [RUN_FOLDER ...]")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 3 and argv[0] == "frame":
            _, folder, png = argv
            wave = read_wrdata(os.path.join(folder, "frame.txt"))
            plot_frame(wave, f"frame bench, {VIEW}, {os.path.basename(os.path.normpath(folder))}",
                       png)
        elif len(argv) >= 3 and argv[0] == "range":
            png = argv[1]
            plot_range(argv[2:], png)
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except WaveformError as exc:
        print(f"plot: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
