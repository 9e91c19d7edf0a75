"""Plots for the datasheet and README, from a bench's waveform file.

    python3 -m arclume.plot frame RUN_FOLDER doc/img/frame_tt.png

draws OUT and VREF through power-up, calibration and the frames of the `frame` bench, with the logic's
S2 and cal_done beneath. It reads the same wrdata file that the bench's figures come from.
"""

import os
import sys

from arclume.measure.waveform import WaveformError, column, read_wrdata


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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "frame":
        print("usage: python3 -m arclume.plot frame RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    _, folder, png = argv
    try:
        wave = read_wrdata(os.path.join(folder, "frame.txt"))
    except WaveformError as exc:
        print(f"plot: {exc}", file=sys.stderr)
        return 1
    plot_frame(wave, f"frame bench, schematic, {os.path.basename(os.path.normpath(folder))}", png)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
