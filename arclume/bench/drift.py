"""drift -- change of the calibrated output offset over temperature, with the trim code held.

The offset_drift row: calibrate at 27 C, hold the code, and read the dark output offset (OUT - VREF
of a dark frame) at -40 C and at 85 C; the figure is the larger absolute change from the 27 C offset.

A command bench (signoff/parts/drift.toml), run once per corner: three ngspice runs of the whole channel
with its logic, each in a process of its own (d_cosim cannot run a second transient in one session):

  calibration run   at the corner's temperature (27 C at tt), with the product logic
                    (spice/ctrl_io.spice): power-up, calibration, one dark frame. The trim code is read
                    from the TRIM5..TRIM0 nets when the frame's output is valid, and so is the offset.
  hold runs         at -40 C and at 85 C, side by side, with spice/ctrl_io.spice whose d_cosim runs
                    the same controller in a wrapper whose trim carries the calibration run's code once
                    calibration is done (benches/logic/ctrl_hold.sv, +code=N). Their own search still
                    runs; its code is printed for the record, not applied.

Each deck is the frame bench's parts: benches/common/fixture.spice, spice/arclume_channel.spice, the
logic, the 100 fF photodiode kept dark, and one start pulse after calibration. Temperature is set with
`option temp` before the transient (the log's "Doing analysis at TEMP" is checked). Times and levels
are read as the whole-channel benches read them (arclume.measure.readout).

    offset_drift_mv = max over T in (-40, 85) of |offset(T) - offset(27 C)|

Usage (signoff runs it from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_TEMP set):  python3 -m arclume.bench.drift
Prints `name = number`; exits 1 when a run fails or a figure cannot be read.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from arclume.measure import readout
from arclume.measure.waveform import WaveformError, column, print_figures, read_wrdata, value_at

ROOT = Path(__file__).resolve().parents[2]
HOLD_TEMPS_C = (-40.0, 85.0)       # the ends of the specification's temperature range
T_STOP_US = 31.0                   # calibration done ~17.3 us; the dark frame's output valid ~30.7 us
T_MAX_NS = 5                       # largest step: keeps a replayed clock edge in the guard's window
START_US = 18.02                   # the frame bench's first start pulse
LOGIC_LOW, LOGIC_HIGH = 0.2, 0.8   # a trim net reads 0 below 20 % and 1 above 80 % of DVDD
TRIM_NETS = ("v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)")
WAVE = "drift.txt"

# Failures that ngspice reports in its log without always changing its exit status.
LOG_FAILURES = re.compile(r"^\s*(Error\b|ERROR\b|FATAL\b)|Timestep too small|simulation\(s\) aborted|"
                          r"simulation interrupted", re.MULTILINE)


class DriftError(Exception):
    """A run failed, or its output lacks what a figure needs."""


def tag(temp_c):
    """Name part of a temperature: -40 -> 'm40c', 85 -> '85c'."""
    t = int(round(temp_c))
    return f"m{-t}c" if t < 0 else f"{t}c"


# --- decks ---------------------------------------------------------------------------------------

def project_text(rel, root=ROOT):
    """A project file as a deck holds it, with $ROOT expanded as signoff expands it."""
    path = Path(root) / rel
    if not path.is_file():
        raise DriftError(f"{path}: missing")
    return f"* ---- {rel}\n" + path.read_text().replace("$ROOT", str(root)) + "\n"


# The product logic's d_cosim model in spice/ctrl_io.spice; a hold run gives it other sim_args.
PRODUCT_MODEL = re.compile(r'^(\.model ctrl_logic d_cosim .*?)sim_args=\[[^\]]*\](.*)$', re.MULTILINE)


def logic_text(held_code, root=ROOT):
    """spice/ctrl_io.spice as the run holds it: as it is, or with its d_cosim model running the hold
    wrapper (benches/logic/ctrl_hold.sv) with +code=held_code, all else the same."""
    text = project_text("spice/ctrl_io.spice", root)
    if held_code is None:
        return text, Path(root) / "build/logic/arclume_ctrl.vvp"
    vvp = Path(root) / "build/logic/ctrl_hold.vvp"
    text, count = PRODUCT_MODEL.subn(
        lambda m: f'{m[1]}sim_args=["{vvp}" "+code={held_code}"]{m[2]}', text)
    if count != 1:
        raise DriftError("spice/ctrl_io.spice: no single '.model ctrl_logic d_cosim' line to hold")
    return text, vvp


def deck(header, netlist, temp_c, held_code=None, root=ROOT):
    """The deck of one run: product logic when held_code is None, else the logic holding that code."""
    if held_code is not None and not 0 <= held_code <= 63:
        raise DriftError(f"held code {held_code} outside 0..63")
    logic, vvp = logic_text(held_code, root)
    what = "product logic" if held_code is None else f"trim code held at {held_code}"
    if not vvp.is_file():
        raise DriftError(f"{vvp}: missing (make logic)")
    saves = ("v(out) v(vrefc) v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) "
             + " ".join(TRIM_NETS) + " v(dvdd) i(vphm)")
    return (
        f"* drift -- calibration, then one dark frame, at {temp_c:g} C; {what}\n"
        f".include {header}\n"
        f".include {netlist}\n"
        + project_text("benches/common/fixture.spice", root)
        + project_text("spice/arclume_channel.spice", root)
        + logic
        + "* ---- the channel, its photodiode kept dark, one start pulse after calibration\n"
        + project_text("benches/common/inputs_static.spice", root)
        + "Xch avdd 0 dvdd 0 pd vpixc vcdsc vcds4c vbiasc vrefc vstepc ibias rst_pix sel clamp s1 s2 s3\n"
        "+ latch trim5 trim4 trim3 trim2 trim1 trim0 half g4 cmp_en cmp out arclume_channel\n"
        "Cpd pd detc 100f\n"
        "Vphm pd pdm 0\n"
        "Iph pdm detc 0\n"
        f"Vstart start_s 0 PWL(0 0 {START_US}u 0 {START_US + 0.002:.3f}u {{dvdd}} "
        f"{START_US + 0.1:.2f}u {{dvdd}} {START_US + 0.102:.3f}u 0)\n"
        f".save {saves}\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"option temp={temp_c:g}\n"
        f"tran 2n {T_STOP_US}u 0 {T_MAX_NS}n\n"
        f"wrdata {WAVE} {saves}\n"
        ".endc\n"
        ".end\n")


# --- runs ----------------------------------------------------------------------------------------

def start_run(folder, text):
    """Write the deck in its own folder and start ngspice on it; returns the process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    for old in (folder / WAVE, folder / "run.log"):
        if old.exists():
            old.unlink()
    log = open(folder / "run.log", "w")
    proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT)
    log.close()
    return proc


def check_log(text, temp_c):
    """The run's log: no failure reported, and the analysis at the intended temperature."""
    bad = LOG_FAILURES.search(text)
    if bad:
        line = text[text.rfind("\n", 0, bad.start()) + 1:text.find("\n", bad.end())]
        raise DriftError(f"the simulation reports a failure: {line.strip()}")
    temps = [float(x) for x in re.findall(r"Doing analysis at TEMP = *([-+0-9.eE]+)", text)]
    if not temps:
        raise DriftError("the log shows no analysis")
    if any(abs(t - temp_c) > 1e-6 for t in temps):
        raise DriftError(f"the analysis ran at {temps} C, not at {temp_c:g} C")


def logged_codes(text):
    """(held, searched) codes that ctrl_hold prints; None where a line is missing."""
    held = re.findall(r"ctrl_hold: trim held at code (\d+)", text)
    found = re.findall(r"ctrl_hold: search ended on code (\d+)", text)
    return (int(held[-1]) if held else None, int(found[-1]) if found else None)


def finish_run(proc, folder, temp_c):
    """Wait for a run; return (its waveform, its log text); any failure raises DriftError."""
    rc = proc.wait()
    folder = Path(folder)
    text = (folder / "run.log").read_text(errors="replace")
    if rc != 0:
        raise DriftError(f"ngspice exited with {rc} in {folder}")
    check_log(text, temp_c)
    try:
        wave = read_wrdata(str(folder / WAVE))
    except WaveformError as exc:
        raise DriftError(str(exc)) from None
    t_end = column(wave, "time")[-1]
    if t_end < T_STOP_US * 1e-6 * (1 - 1e-6):
        raise DriftError(f"{folder}: the transient stopped at {t_end * 1e6:.3f} us of {T_STOP_US} us")
    return wave, text


# --- figures -------------------------------------------------------------------------------------

def bit(v, vdd, name):
    if v > LOGIC_HIGH * vdd:
        return 1
    if v < LOGIC_LOW * vdd:
        return 0
    raise DriftError(f"{name} at {v:.3f} V is no logic level (DVDD {vdd:.3f} V)")


def trim_code(wave, when):
    """The code on the TRIM5..TRIM0 nets at a time (MSB first), against DVDD at that time."""
    t = column(wave, "time")
    vdd = value_at(t, column(wave, "v(dvdd)"), when)
    if vdd < 1.0:
        raise DriftError(f"DVDD is {vdd:.3f} V at t = {when * 1e6:.3f} us")
    code = 0
    for name in TRIM_NETS:
        code = 2 * code + bit(value_at(t, column(wave, name), when), vdd, name)
    return code


def dark_frame(wave):
    """(offset in V, trim code) of the one dark frame after calibration, read when OUT is valid."""
    cal = readout.calibration(wave)
    fr = readout.frames(wave, cal["t_done"])
    if len(fr) != 1:
        raise DriftError(f"{len(fr)} frames after calibration, expected one dark frame")
    when = fr[0][2] + readout.VALID_NS * 1e-9
    return readout.offset_at(wave, when), trim_code(wave, when)


def drift_figures(cal_temp_c, cal_offset_v, held_offsets_v):
    """Figures from the offsets: {temperature: offset in V} of the hold runs against the calibration
    run's. The drift is the change of the largest magnitude, of either sign."""
    if not held_offsets_v:
        raise DriftError("no hold run")
    fig = {f"dark_offset_{tag(cal_temp_c)}_mv": 1e3 * cal_offset_v}
    changes = {}
    for temp_c, off in sorted(held_offsets_v.items()):
        fig[f"dark_offset_{tag(temp_c)}_mv"] = 1e3 * off
        changes[temp_c] = 1e3 * (off - cal_offset_v)
        fig[f"change_{tag(temp_c)}_mv"] = changes[temp_c]
    fig["offset_drift_mv"] = max(abs(c) for c in changes.values())
    return fig


def measure(folder, header, netlist, cal_temp_c, root=ROOT, hold_temps_c=HOLD_TEMPS_C):
    """Run the calibration run, then the hold runs side by side; return the figures."""
    folder = Path(folder)
    a_dir = folder / f"cal_{tag(cal_temp_c)}"
    proc = start_run(a_dir, deck(header, netlist, cal_temp_c, None, root))
    wave, _ = finish_run(proc, a_dir, cal_temp_c)
    cal_offset, code = dark_frame(wave)
    cal_run = readout.calibration(wave)

    runs = []
    for temp_c in hold_temps_c:        # two ngspice processes at once, at most
        d = folder / f"hold_{tag(temp_c)}"
        runs.append((temp_c, d, start_run(d, deck(header, netlist, temp_c, code, root))))
    held_offsets, own_codes, errors = {}, {}, []
    for temp_c, d, p in runs:
        try:
            wave, text = finish_run(p, d, temp_c)
            off, applied = dark_frame(wave)
            held, found = logged_codes(text)
            if held != code:
                raise DriftError(f"the logic reports the held code {held}, not {code}")
            if applied != code:
                raise DriftError(f"the trim nets carry code {applied} in the frame, not {code}")
            if found is None:
                raise DriftError("the logic did not report its own search's code")
            held_offsets[temp_c], own_codes[temp_c] = off, found
        except (DriftError, WaveformError) as exc:
            errors.append(f"{tag(temp_c)}: {exc}")
    if errors:
        raise DriftError("; ".join(errors))

    fig = {"trim_code": code, "cal_residual_mv": cal_run["residual_mv"]}
    fig.update(drift_figures(cal_temp_c, cal_offset, held_offsets))
    for temp_c, c in sorted(own_codes.items()):
        fig[f"own_code_{tag(temp_c)}"] = c
    return fig


def signoff_env(keys, error=DriftError):
    """{key: value} of the SIGNOFF_<key> variables that signoff sets for a command bench; a missing
    or empty one raises `error`."""
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in keys}
    missing = [f"SIGNOFF_{k}" for k, v in env.items() if not v]
    if missing:
        raise error("not set: " + ", ".join(missing))
    return env


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m arclume.bench.drift   (from signoff, which sets SIGNOFF_*)",
              file=sys.stderr)
        return 2
    try:
        env = signoff_env(("DIR", "HEADER", "NETLIST", "TEMP"))
        fig = measure(env["DIR"], env["HEADER"], env["NETLIST"], float(env["TEMP"]))
    except (DriftError, WaveformError, ValueError) as exc:
        print(f"drift: {exc}", file=sys.stderr)
        return 1
    print_figures(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
