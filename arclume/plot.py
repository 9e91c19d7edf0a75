"""Plots for the datasheet and README, from a bench's waveform files.

    python3 -m arclume.plot frame RUN_FOLDER OUT.png
    python3 -m arclume.plot range OUT.png RUN_FOLDER [RUN_FOLDER ...]
    python3 -m arclume.plot settle RUN_FOLDER OUT.png
    python3 -m arclume.plot cal RUN_FOLDER OUT.png

`frame` draws OUT and VREF through power-up, calibration and the frames of the `frame` bench, with
the logic's S2 and cal_done beneath. `range` draws OUT above dark against the frame's charge, one
curve a run folder of the `range` bench (a corner each; the readout path without the logic, code 32). `settle` draws OUT after S2 closes in the
`settle` bench, with its 0.1 % band and the settling time that the row judges. `cal` draws OUT and
VREF through the search of the `cal` bench, with the latch instants and the pre-trim and residual
readings. All read the same wrdata files that the
benches' figures come from, through arclume.measure.readout (range: arclume.measure.range_path).
"""

import os
import sys

from arclume.measure import range_path, readout, settling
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
        q, out = range_path.points(read_wrdata(os.path.join(folder, range_path.FILE)))
        q, out = q * 1e15, out - out[0]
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


def plot_settle(wave, title, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = column(wave, "time")
    out = column(wave, "v(out)")
    t_edge = settling.edge_time(t, column(wave, "v(s2)"))
    ts, step, v_final = settling.settling_time(t, out, t_edge)
    band = settling.TOLERANCE * abs(step)
    x = (t - t_edge) * 1e9
    keep = (x > -100) & (x < 1200)
    fig, (ax, axz) = plt.subplots(1, 2, figsize=(8, 3.4))
    ax.plot(x[keep], out[keep], lw=0.8)
    ax.set_xlabel("time after S2 closes (ns)")
    ax.set_ylabel("OUT (V)")
    ax.grid(alpha=0.3)
    axz.plot(x[keep], 1e3 * (out[keep] - v_final), lw=0.8)
    for sign in (1, -1):
        axz.axhline(sign * band * 1e3, color="grey", lw=0.6, ls="--")
    axz.axvline(ts * 1e9, color="C3", lw=0.8, label=f"settled in {ts * 1e9:.0f} ns (0.1 %)")
    axz.set_ylim(-8 * band * 1e3, 8 * band * 1e3)
    axz.set_xlabel("time after S2 closes (ns)")
    axz.set_ylabel("OUT - final (mV)")
    axz.legend(fontsize=7, loc="upper right")
    axz.grid(alpha=0.3)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def plot_cal(wave, title, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cal = readout.calibration(wave)
    t = column(wave, "time")
    t0 = first_rst = readout.first_after(readout.edges(wave, "v(rst_n)"), 0.0, "release of rst_n")
    keep = (t > first_rst + 1.9e-6) & (t < cal["t_done"] + 0.6e-6)
    x = (t - t0) * 1e6
    fig, ax = plt.subplots(figsize=(8, 3.6))
    vref = column(wave, "v(vrefc)")
    ax.plot(x[keep], 1e3 * (column(wave, "v(out)")[keep] - vref[keep]), lw=0.8, label="OUT - VREF")
    ax.axhline(0.0, color="grey", lw=0.6, ls="--")
    half = readout.edges(wave, "v(half)", rising=False)
    for k, th in enumerate(half[half > first_rst]):
        ax.axvline((th - t0) * 1e6, color="C2", lw=0.6, ls=":", label="half unit drops" if k == 0 else None)
    ax.axvline((cal["t_done"] - t0) * 1e6, color="C3", lw=0.8, label="cal_done")
    ax.set_ylim(-80, 80)
    ax.set_xlabel("time after rst_n rises (us)")
    ax.set_ylabel("mV")
    ax.set_title(f"{title}: pre-trim {cal['pretrim_mv']:.1f} mV, residual {cal['residual_mv']:.2f} mV, "
                 f"{cal['cal_cycles']} cycles", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


USAGE = ("usage: python3 -m arclume.plot frame RUN_FOLDER OUT.png\n"
         "       python3 -m arclume.plot range OUT.png RUN_FOLDER [RUN_FOLDER ...]\n"
         "       python3 -m arclume.plot settle RUN_FOLDER OUT.png\n"
         "       python3 -m arclume.plot cal RUN_FOLDER OUT.png")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 3 and argv[0] == "frame":
            _, folder, png = argv
            wave = read_wrdata(os.path.join(folder, "frame.txt"))
            plot_frame(wave, f"frame bench, {VIEW}, {os.path.basename(os.path.normpath(folder))}",
                       png)
        elif len(argv) == 3 and argv[0] in ("settle", "cal"):
            kind, folder, png = argv
            wave = read_wrdata(os.path.join(folder, f"{kind}.txt"))
            name = os.path.basename(os.path.normpath(folder))
            if kind == "settle":
                plot_settle(wave, f"settle bench, charge amplifier extracted, {name}", png)
            else:
                plot_cal(wave, f"cal bench, {VIEW}, {name}", png)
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
