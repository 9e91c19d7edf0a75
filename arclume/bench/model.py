"""model -- the real-number model's parameters from block simulations, and its gain against the
transistors.

The model_gain, model_pretrim and model_code rows. A command bench (signoff/parts/model.toml), run
once per corner, in its run folder ($SIGNOFF_DIR), with the drawn blocks extracted as signoff supplies
them ($SIGNOFF_NETLIST):

  1. block runs, each a project deck with the corner's header and netlist in front of it:
       pixel_20fc, pixel_40fc, pixel_75fc   benches/pixel.sp at three photocurrents: CTIA swing and
                                            column swing against charge -> CINT_F, GSF, FE_CURV_PER_V
       pixel_rise                           benches/model/pixel_rise.sp -> PIX_RISE_V, _DELAY_S, PIX_SLEW_V_PER_S,
                                            PIX_TAIL_V, PIX_RISE_TAU_S
       clamp                                benches/cds_clamp_block.sp -> ALPHA, CLAMP_INJ_V (B's step
                                            as the clamp opens, 50 ns before the column's step)
       ca_<dv>                              benches/charge_amp_block.sp at five input levels ->
                                            G_CA, CA_CURV_PER_V, OUT_MIN_V, OUT_MAX_V
                                            (the offset is the readout's, below)
       readout                              benches/sleep.sp (clamp, charge amplifier, trim DAC, comparator) ->
                                            OUT_OFFSET_V: its offset before trim, less G_CA * CLAMP_INJ_V
       trim                                 benches/trim.sp -> STEP_V, HALF_LSB, TRIM_Wk_LSB
       comparator                           benches/comparator.sp -> CMP_OFFSET_V, CMP_HYST_V,
                                            CMP_DELAY_NS
     and writes the parameter file params.svh (named overrides of model/arclume_channel_model.sv)
     with params.txt beside it (one `NAME = value` a line, with the run it came from);
  2. one whole-path transistor run (path/): the channel with its logic from power-up through its
     calibration, then three frames of 0, 20 and 40 fC (photocurrent 0, 2 and 4 nA over 10 us);
  3. the model with the same controller RTL in Icarus (model_run/) on that run's stimulus: the same
     rst_n release, start pulses and photocurrent steps (benches/model/model_run.sv).

The conversion gain of each is the least-squares slope of OUT against the frame's charge (clamp
opening to S3 opening) over the three frames; the figure is

    gain_error_pct = 100 * |gain_model / gain_transistors - 1|

and, for the model_pretrim and model_code rows, how far the model's calibration lands from the
transistors' (the pre-trim offset: OUT - VREF at code 32 with the half unit at rest, 10 ns before it
drops on the transistors, 250 ns after S2 closes in the model):

    pretrim_error_mv = |pretrim_model_mv - pretrim_transistors_mv|
    code_error       = |code_model - code_transistors|

It also prints both gains (mV/fC), both dark levels, both pre-trim offsets and both trim codes, for
the record. Two ngspice processes run at once at most: the whole path, and the block runs one after
another beside it.

Usage (signoff runs it from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_TEMP set):  python3 -m arclume.bench.model
Prints `name = number`; exits 1 when a run fails or a figure cannot be read.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from arclume.bench.drift import (LOG_FAILURES, TRIM_NETS, DriftError, project_text, signoff_env,
                                 start_run, trim_code)
from arclume.measure import readout
from arclume.measure.waveform import WaveformError, column, print_figures, read_wrdata

ROOT = Path(__file__).resolve().parents[2]

# --- the whole-path run's stimulus ------------------------------------------------------------------
START_US = (18.02, 31.02, 44.02)     # start pulses (the range bench's first three)
START_WIDTH_NS = 100.0
IPH_STEPS = ((31.00, 2.0e-9), (44.00, 4.0e-9))   # (us, A): 10 ns ramps, each in a frame's pixel reset
IPH_SCALE4 = 0.5                     # in x4 the photocurrents are halved: frames of 0, 10 and 20 fC
RAMP_NS = 10.0
T_STOP_US = 56.4                     # the third frame's output is valid at ~55.85 us
T_MAX_NS = 5
PATH_WAVE = "path.txt"
PATH_SAVES = ("v(out) v(vrefc) v(clk) v(rst_n) v(start) v(cal_done) v(clamp) v(s2) v(s3) v(half) "
              + " ".join(TRIM_NETS) + " v(dvdd) i(vphm)")

# --- block runs ----------------------------------------------------------------------------------
PIXEL_IPH_NA = (2.0, 4.0, 7.5)       # photocurrents of the pixel runs
PIXEL_T0_US, PIXEL_T1_US = 3.7, 13.7 # benches/pixel.sp reads the CTIA and the column at the frame's clamp
                                     # opening (0.7 us after the reset's) and S3's, 10 us later
CA_DV_V = (-0.8, -0.2, 0.2, 0.6, 1.6)   # charge_amp_block input steps: ends for the limits, middle three
                                        # for the transfer's fit

MODEL_SRC = ("rtl/arclume_ctrl.sv", "model/arclume_channel_model.sv", "benches/model/charge_window.sv",
             "benches/model/model_run.sv")


class ModelError(Exception):
    """A run failed, or its output lacks what a figure needs."""


# --- decks ---------------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def block_deck(rel, header, netlist, overrides=None, root=ROOT):
    """A project deck with the corner's header and netlist in front, and .param overrides placed
    before its first .control or .end (ngspice keeps the last .param of a name)."""
    text = (Path(root) / rel).read_text().replace("$ROOT", str(root))
    lines = text.splitlines()
    if not lines:
        raise ModelError(f"{rel}: empty deck")
    body = lines[1:]
    at = next((i for i, ln in enumerate(body)
               if ln.strip().lower().startswith((".control", ".end"))), None)
    if at is None:
        raise ModelError(f"{rel}: no .control or .end")
    extra = [f".param {k}={v}" for k, v in (overrides or {}).items()]
    return "\n".join([lines[0] + (f"  (model bench: {overrides})" if overrides else ""),
                      f".include {header}", f".include {netlist}"]
                     + body[:at] + extra + body[at:]) + "\n"


def read_figures(text):
    """{name: value} of every `name = number` line of a log (the last of a name wins)."""
    fig = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if m:
            fig[m[1].lower()] = float(m[2])
    return fig


def check_log(text, where):
    bad = LOG_FAILURES.search(text)
    if bad:
        line = text[text.rfind("\n", 0, bad.start()) + 1:text.find("\n", bad.end())]
        raise ModelError(f"{where}: the simulation reports a failure: {line.strip()}")


def need(fig, names, where):
    missing = [n for n in names if n not in fig or not math.isfinite(fig[n])]
    if missing:
        raise ModelError(f"{where}: no figure {', '.join(missing)} in its log")
    return [fig[n] for n in names]


def run_block(folder, name, text):
    """Run one block deck to the end in folder/name; return its figures."""
    d = Path(folder) / name
    proc = start_run(d, text)
    rc = proc.wait()
    log = (d / "run.log").read_text(errors="replace")
    if rc != 0:
        raise ModelError(f"{name}: ngspice exited with {rc}")
    check_log(log, name)
    return read_figures(log)


# --- parameters from the block runs --------------------------------------------------------------

def fit_through_origin(x, y):
    """(a, b) of y = a x + b x^2, least squares."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2:
        raise ModelError("a fit needs two points at least")
    a = np.vstack([x, x * x]).T
    (c1, c2), *_ = np.linalg.lstsq(a, y, rcond=None)
    return float(c1), float(c2)


def pixel_params(points):
    """points: [(charge C, CTIA swing V, column swing V)] -> CINT_F, GSF, FE_CURV_PER_V.
    CTIA: s = q/C (1 - K q/C) on the column as GSF s (1 - K s)."""
    q = [p[0] for p in points]
    a_cto, _ = fit_through_origin(q, [p[1] for p in points])
    a_col, b_col = fit_through_origin(q, [p[2] for p in points])
    if a_cto <= 0 or a_col <= 0:
        raise ModelError(f"pixel: the swings do not rise with charge ({a_cto:.4g}, {a_col:.4g} V/C)")
    gsf = a_col / a_cto
    return {"CINT_F": 1.0 / a_cto, "GSF": gsf, "FE_CURV_PER_V": -b_col * gsf / (a_col * a_col)}


TAIL_V = 2e-3          # the tail starts where 2 mV of the climb is left
TAIL_SPAN_S = 2e-6     # and its time constant comes from the next 2 us


def rise_params(t, v, t_supply_s=1e-6):
    """The pixel's climb after power-up from the CTIA output v(t): the climb left when the supplies are
    good (t_supply_s), its slew between 20 % and 80 % of the climb, its start (where that line meets
    the whole climb), and the exponential tail from TAIL_V on. Times from the supplies' start."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 10 or t[-1] < t_supply_s + 5 * TAIL_SPAN_S:
        raise ModelError("pixel_rise: the record is too short")
    final = v[-1]
    d = final - v
    d0 = float(np.interp(t_supply_s, t, d))
    if d0 <= TAIL_V:
        return {"PIX_RISE_V": 0.0, "PIX_RISE_DELAY_S": t_supply_s, "PIX_SLEW_V_PER_S": 0.0,
                "PIX_TAIL_V": 0.0, "PIX_RISE_TAU_S": 1e-6}
    after = t >= t_supply_s

    def first_below(level):
        idx = np.nonzero(after & (d < level))[0]
        if len(idx) == 0:
            raise ModelError(f"pixel_rise: the climb never comes within {level * 1e3:.2f} mV")
        k = int(idx[0])
        return float(np.interp(level, [d[k], d[k - 1]], [t[k], t[k - 1]]))

    t20, t80 = first_below(0.8 * d0), first_below(0.2 * d0)
    slew = 0.6 * d0 / (t80 - t20)
    t_a = first_below(TAIL_V)
    d_b = float(np.interp(t_a + TAIL_SPAN_S, t, d))
    tau = TAIL_SPAN_S / math.log(TAIL_V / d_b) if 0 < d_b < TAIL_V else TAIL_SPAN_S / 10
    return {"PIX_RISE_V": d0, "PIX_RISE_DELAY_S": t20 - 0.2 * d0 / slew, "PIX_SLEW_V_PER_S": slew,
            "PIX_TAIL_V": TAIL_V, "PIX_RISE_TAU_S": tau}


def amp_params(points, vbias, vcds, vref):
    """points: [(dv, V(B) sampled, OUT final)] of charge_amp_block -> G_CA, CA_CURV_PER_V,
    OUT_OFFSET_V, OUT_MIN_V, OUT_MAX_V. The middle points (all but the lowest and the highest dv) fit
    OUT = c0 + c1 y + c2 y^2 with y = V(B) - VCDS: G = c1, K = -c2 / G^2, offset = c0 - VREF.
    The lowest and highest dv drive OUT into its limits."""
    pts = sorted(points)
    if len(pts) < 5:
        raise ModelError("charge amplifier: five input levels are needed")
    mid = pts[1:-1]
    y = np.array([p[1] - vcds for p in mid])
    out = np.array([p[2] for p in mid])
    c2, c1, c0 = np.polyfit(y, out, 2)
    if c1 <= 0:
        raise ModelError(f"charge amplifier: gain {c1:.4g} is not positive")
    return {"G_CA": float(c1), "CA_CURV_PER_V": float(-c2 / (c1 * c1)), "OUT_OFFSET_V": float(c0 - vref),
            "OUT_MIN_V": float(pts[0][2]), "OUT_MAX_V": float(pts[-1][2])}


def clamp_vcds(root=ROOT):
    """VCDS of benches/cds_clamp_block.sp (its .param vcds0): B's level with the clamp closed."""
    m = re.search(r"^\.param .*\bvcds0=([-+0-9.eE]+)", (Path(root) / "benches/cds_clamp_block.sp").read_text(),
                  re.MULTILINE)
    if not m:
        raise ModelError("benches/cds_clamp_block.sp: no .param vcds0")
    return float(m[1])


def fixture_params(root=ROOT):
    """The reference levels of the whole-channel fixture (its .param lines)."""
    text = (Path(root) / "benches/common/fixture.spice").read_text()
    vals = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+[a-zA-Z]*)", line):
                vals[k.lower()] = v
    try:
        out = {k: float(vals[k]) for k in ("vref", "vcds", "vcds4", "vbias")}
        trst = vals["trst"]
        out["trst_ns"] = float(trst[:-1]) * 1e3 if trst.endswith("u") else float(trst) * 1e9
    except (KeyError, ValueError) as exc:
        raise ModelError(f"benches/common/fixture.spice: cannot read {exc}") from None
    return out


def block_params(folder, header, netlist, root=ROOT, g4=0):
    """Every block run, in turn; returns ({parameter: value}, {parameter: run it came from}). With g4 = 1
    the charge amplifier and the trim DAC run in x4 and give the x4 figures (G_CA4, CA_CURV4_PER_V,
    OUT_OFFSET4_V, STEP4_V), the clamp runs in both gains (ALPHA4 beside ALPHA and CLAMP_INJ_V), and
    the x2 figures of the amplifier keep the model's own values: a run in x4 makes no x2 transfer."""
    ref = fixture_params(root)
    params, source = {}, {}

    pts = []
    for ina in PIXEL_IPH_NA:
        name = f"pixel_{ina * (PIXEL_T1_US - PIXEL_T0_US):.0f}fc"
        fig = run_block(folder, name, block_deck("benches/pixel.sp", header, netlist,
                                                 {"iph": f"{ina}n"}, root))
        c0, c1, l0, l1 = need(fig, ("cto_clamp_v", "cto_s3_v", "col_clamp_v", "col_s3_v"), name)
        pts.append((ina * 1e-9 * (PIXEL_T1_US - PIXEL_T0_US) * 1e-6, c1 - c0, l1 - l0))
    for k, v in pixel_params(pts).items():
        params[k], source[k] = v, "pixel_*fc (benches/pixel.sp)"

    run_block(folder, "pixel_rise", block_deck("benches/model/pixel_rise.sp", header, netlist, None, root))
    rise = read_wrdata(str(Path(folder) / "pixel_rise" / "rise.txt"))
    for k, v in rise_params(column(rise, "time"), column(rise, "v(xpix.cto)")).items():
        params[k], source[k] = v, "pixel_rise (benches/model/pixel_rise.sp)"

    fig = run_block(folder, "clamp", block_deck("benches/cds_clamp_block.sp", header, netlist,
                                                None, root))
    params["ALPHA"], vb1 = need(fig, ("alpha", "vb1"), "clamp")
    params["CLAMP_INJ_V"] = vb1 - clamp_vcds(root)
    source["ALPHA"] = source["CLAMP_INJ_V"] = "clamp (benches/cds_clamp_block.sp)"
    if g4:
        fig = run_block(folder, "clamp4", block_deck("benches/cds_clamp_block.sp", header, netlist,
                                                     {"gain4": 1}, root))
        params["ALPHA4"], = need(fig, ("alpha",), "clamp4")
        source["ALPHA4"] = "clamp4 (benches/cds_clamp_block.sp, gain4 = 1)"

    pts = []
    for dv in CA_DV_V:
        name = f"ca_{dv:+.1f}".replace("+", "p").replace("-", "m").replace(".", "")
        fig = run_block(folder, name, block_deck("benches/charge_amp_block.sp", header, netlist,
                                                 {"dv": dv, "gain4": g4}, root))
        vb, out = need(fig, ("vb_hi", "out_hi"), name)
        pts.append((dv, vb, out))
    amp = amp_params(pts, ref["vbias"], ref["vcds4"] if g4 else ref["vcds"], ref["vref"])
    for k, v in amp.items():
        if g4:
            k = {"G_CA": "G_CA4", "CA_CURV_PER_V": "CA_CURV4_PER_V", "OUT_OFFSET_V": "OUT_OFFSET4_V"}.get(k, k)
        params[k], source[k] = v, "ca_* (benches/charge_amp_block.sp" + (", gain4 = 1)" if g4 else ")")

    # The offset before trim of the readout's own transfer: benches/sleep.sp runs the clamp, the charge
    # amplifier, the trim DAC at code 32 and the awake comparator as the channel has them (the column
    # from a stand-in for a pixel in reset, every switch through its kit buffer and level shifter)
    # and prints OUT - VREF before the first latch. The charge amplifier's block bench, with the trim
    # array as a plain MIM and no comparator on OUT, left the model's offset 1-2 mV low at ff
    # (doc/notes/model-pretrim-term.md); its fit keeps the transfer's gain and curvature.
    fig = run_block(folder, "readout", block_deck("benches/sleep.sp", header, netlist, {"gain4": g4}, root))
    pretrim_v, = need(fig, ("pretrim_mv",), "readout")
    off_key = "OUT_OFFSET4_V" if g4 else "OUT_OFFSET_V"
    alpha_ratio = params["ALPHA4"] / params["ALPHA"] if g4 else 1.0
    params[off_key] = 1e-3 * pretrim_v - params["G_CA4" if g4 else "G_CA"] * params["CLAMP_INJ_V"] * alpha_ratio
    source[off_key] = "readout (benches/sleep.sp" + (", gain4 = 1" if g4 else "") + "), less the clamp's step"

    fig = run_block(folder, "trim", block_deck("benches/trim.sp", header, netlist, {"gain4": g4}, root))
    step_mv, half = need(fig, ("trim_step_mv", "trim_half_lsb"), "trim")
    params["STEP4_V" if g4 else "STEP_V"], params["HALF_LSB"] = step_mv * 1e-3, half
    for k in range(6):
        params[f"TRIM_W{k}_LSB"], = need(fig, (f"trim_w{k}_lsb",), "trim")
    for k in ("STEP4_V" if g4 else "STEP_V", "HALF_LSB") + tuple(f"TRIM_W{k}_LSB" for k in range(6)):
        source[k] = "trim (benches/trim.sp" + (", gain4 = 1)" if g4 else ")")

    fig = run_block(folder, "comparator", block_deck("benches/comparator.sp", header, netlist,
                                                     None, root))
    off, hyst, delay = need(fig, ("offset_mv", "hysteresis_mv", "cmp_delay_ns"), "comparator")
    params["CMP_OFFSET_V"], params["CMP_HYST_V"], params["CMP_DELAY_NS"] = off * 1e-3, hyst * 1e-3, delay
    for k in ("CMP_OFFSET_V", "CMP_HYST_V", "CMP_DELAY_NS"):
        source[k] = "comparator (benches/comparator.sp)"

    for k, name in (("VREF_V", "vref"), ("VCDS_V", "vcds"), ("VCDS4_V", "vcds4"), ("VBIAS_V", "vbias")):
        params[k], source[k] = ref[name], "benches/common/fixture.spice"
    return params, source


# Parameters that must land in a sane range, or the run that made them is wrong.
SANE = {"CINT_F": (30e-15, 120e-15), "GSF": (0.6, 1.05), "ALPHA": (0.7, 1.0), "G_CA": (1.5, 2.1),
        "STEP_V": (1.0e-3, 3.0e-3), "HALF_LSB": (0.3, 0.8), "OUT_MAX_V": (2.0, 3.7),
        "OUT_MIN_V": (0.0, 0.8)}
# in x4 (g4 = 1) the amplifier's and the trim's x4 figures stand for their x2 ones
SANE4 = {"CINT_F": (30e-15, 120e-15), "GSF": (0.6, 1.05), "ALPHA": (0.7, 1.0), "ALPHA4": (0.6, 1.0),
         "G_CA4": (3.0, 4.2), "STEP4_V": (1.0e-3, 3.0e-3), "HALF_LSB": (0.3, 0.8),
         "OUT_MAX_V": (2.0, 3.7), "OUT_MIN_V": (0.0, 0.8)}


def write_params(folder, params, source, g4=0):
    """params.svh (named overrides, one a line) and params.txt (NAME = value  # run) in folder."""
    for k, (lo, hi) in (SANE4 if g4 else SANE).items():
        if k not in params or not lo <= params[k] <= hi:
            raise ModelError(f"parameter {k} = {params.get(k)} outside {lo:g}..{hi:g}")
    names = sorted(params)
    svh = ["// Generated by arclume/bench/model.py from this run's block simulations; do not edit."]
    svh += [f".{n}({params[n]:.9g})," for n in names] + [".SEED(1)"]
    Path(folder, "params.svh").write_text("\n".join(svh) + "\n")
    txt = ["# Generated by arclume/bench/model.py: model/arclume_channel_model.sv parameters, each with",
           "# the block run (folder in this run folder) and deck it came from."]
    txt += [f"{n} = {params[n]:.9g}    # {source[n]}" for n in names]
    Path(folder, "params.txt").write_text("\n".join(txt) + "\n")


# --- the whole path on transistors --------------------------------------------------------------

def iph_steps(g4=0):
    """The photocurrent steps of the whole-path run: IPH_STEPS, halved in x4."""
    return tuple((t, i * (IPH_SCALE4 if g4 else 1.0)) for t, i in IPH_STEPS)


def iph_pwl(g4=0):
    pts = ["0 0"]
    level = 0.0
    for t_us, i_a in iph_steps(g4):
        pts.append(f"{t_us:.3f}u {level:g}")
        pts.append(f"{t_us + RAMP_NS * 1e-3:.3f}u {i_a:g}")
        level = i_a
    pts.append(f"{T_STOP_US:.3f}u {level:g}")
    return " ".join(pts)


def start_pwl():
    pts = ["0 0"]
    for t in START_US:
        w = START_WIDTH_NS * 1e-3
        pts += [f"{t:.3f}u 0", f"{t + 0.002:.3f}u {{dvdd}}", f"{t + w:.3f}u {{dvdd}}",
                f"{t + w + 0.002:.3f}u 0"]
    return " ".join(pts)


def path_deck(header, netlist, root=ROOT, g4=0):
    vvp = Path(root) / "build/logic/arclume_ctrl.vvp"
    if not vvp.is_file():
        raise ModelError(f"{vvp}: missing (make logic)")
    return (
        f"* model bench: the whole path on transistors in x{4 if g4 else 2}, calibration then frames of "
        f"0, {20 * (IPH_SCALE4 if g4 else 1):g} and {40 * (IPH_SCALE4 if g4 else 1):g} fC\n"
        f".include {header}\n"
        f".include {netlist}\n"
        + project_text("benches/common/fixture.spice", root)
        + f".param gain4={1 if g4 else 0}\n"
        + project_text("spice/arclume_channel.spice", root)
        + project_text("spice/ctrl_io.spice", root)
        + "* ---- the channel, its photodiode and three start pulses after calibration\n"
        + project_text("benches/common/inputs_static.spice", root)
        + "Xch avdd 0 dvdd 0 pd vpixc vcdsc vcds4c vbiasc vrefc vstepc ibias rst_pix sel clamp s1 s2 s3\n"
        "+ latch trim5 trim4 trim3 trim2 trim1 trim0 half g4 cmp_en cmp out arclume_channel\n"
        "Cpd pd detc 100f\n"
        "Vphm pd pdm 0\n"
        f"Iph pdm detc PWL({iph_pwl(g4)})\n"
        f"Vstart start_s 0 PWL({start_pwl()})\n"
        f".save {PATH_SAVES}\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"tran 2n {T_STOP_US}u 0 {T_MAX_NS}n\n"
        f"wrdata {PATH_WAVE} {PATH_SAVES}\n"
        ".endc\n"
        ".end\n")


def path_frames(folder, proc):
    """Wait for the whole-path run; [(charge C, OUT V)] of its frames and its calibration."""
    rc = proc.wait()
    folder = Path(folder)
    log = (folder / "run.log").read_text(errors="replace")
    if rc != 0:
        raise ModelError(f"path: ngspice exited with {rc}")
    check_log(log, "path")
    wave = read_wrdata(str(folder / PATH_WAVE))
    if column(wave, "time")[-1] < T_STOP_US * 1e-6 * (1 - 1e-6):
        raise ModelError("path: the transient stopped early")
    cal = readout.calibration(wave)
    fr = readout.frames(wave, cal["t_done"])
    if len(fr) != len(START_US):
        raise ModelError(f"path: {len(fr)} frames read, {len(START_US)} started")
    try:
        cal["code"] = trim_code(wave, cal["t_done"] + readout.VALID_NS * 1e-9)
    except DriftError as exc:
        raise ModelError(f"path: {exc}") from None
    return [(f[0], f[1]) for f in fr], cal


# --- the model on the same stimulus ---------------------------------------------------------------

def stimulus_text(trst_ns, g4=0):
    lines = [f"trst {trst_ns:.3f}"]
    lines += [f"start {t * 1e3:.3f} {START_WIDTH_NS:.3f}" for t in START_US]
    lines += [f"iph {t * 1e3 + RAMP_NS / 2:.3f} {i:.6g}" for t, i in iph_steps(g4)]
    lines.append(f"gain4 {1 if g4 else 0}")
    lines.append(f"stop {T_STOP_US * 1e3:.3f}")
    return "\n".join(lines) + "\n"


MODEL_LINE = re.compile(r"^frame (\d+) t_s2_ns (\S+) q_fc (\S+) out_v (\S+)$")
CAL_LINE = re.compile(r"^cal (\S+) code (\d+) sat ([01]) err ([01]) residual_mv (\S+)$")
PRETRIM_LINE = re.compile(r"^pretrim_mv (\S+)$")


def read_model_log(text):
    """([(charge C, OUT V)], {code, residual_mv, sat, err}) from model_run's printed lines."""
    frames, cal, pretrim = [], None, None
    for line in text.splitlines():
        m = MODEL_LINE.match(line.strip())
        if m:
            frames.append((float(m[3]) * 1e-15, float(m[4])))
        m = CAL_LINE.match(line.strip())
        if m:
            cal = {"code": int(m[2]), "sat": int(m[3]), "err": int(m[4]), "residual_mv": float(m[5])}
        m = PRETRIM_LINE.match(line.strip())
        if m:
            pretrim = float(m[1])
    if "model_run: done" not in text:
        raise ModelError("model_run did not reach its stop time")
    if cal is None or pretrim is None:
        raise ModelError("model_run printed no calibration or no pre-trim line")
    cal["pretrim_mv"] = pretrim
    return frames, cal


def run_model(folder, trst_ns, root=ROOT, g4=0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stim.txt").write_text(stimulus_text(trst_ns, g4))
    vvp = folder / "model_run.vvp"
    cmd = ["iverilog", "-g2012", "-I", str(folder.parent), "-o", str(vvp), "-s", "model_run"]
    cmd += [str(Path(root) / s) for s in MODEL_SRC]
    comp = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    if comp.returncode != 0:
        raise ModelError(f"iverilog: {comp.stderr.strip() or comp.stdout.strip()}")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+stim={folder / 'stim.txt'}"], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in run.stdout.lower():
        raise ModelError(f"model_run failed: {(run.stdout + run.stderr).strip()[-300:]}")
    return read_model_log(run.stdout)


def gain(frames):
    """Least-squares slope of OUT against charge, V/C."""
    q = np.array([f[0] for f in frames])
    out = np.array([f[1] for f in frames])
    if len(q) < 2 or np.ptp(q) <= 0:
        raise ModelError("the gain needs two frames of different charge")
    return float(np.polyfit(q, out, 1)[0])


def compare(tr_frames, model_frames):
    """Figures from the two sets of frames: gains in mV/fC, darks in V and the error in %."""
    if len(model_frames) != len(tr_frames):
        raise ModelError(f"the model read {len(model_frames)} frames, the transistors {len(tr_frames)}")
    g_tr, g_m = gain(tr_frames), gain(model_frames)
    if g_tr <= 0:
        raise ModelError(f"the transistors' gain {g_tr:.4g} V/C is not positive")
    return {"gain_transistors_mv_per_fc": g_tr * 1e-12, "gain_model_mv_per_fc": g_m * 1e-12,
            "dark_transistors_v": tr_frames[0][1], "dark_model_v": model_frames[0][1],
            "gain_error_pct": 100.0 * abs(g_m / g_tr - 1.0)}


def calibration_errors(tr_cal, m_cal):
    """How far the model's calibration lands from the transistors': pretrim_error_mv = |model's
    pre-trim offset - transistors'| (mV) and code_error = |model's trim code - transistors'|. Each
    argument holds pretrim_mv and code, as path_frames and read_model_log return them."""
    vals = {}
    for who, cal in (("transistors", tr_cal), ("model", m_cal)):
        for key in ("pretrim_mv", "code"):
            v = cal.get(key) if isinstance(cal, dict) else None
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ModelError(f"the {who}' calibration has no readable {key} ({v!r})")
            vals[who, key] = v
        if vals[who, "code"] != int(vals[who, "code"]) or not 0 <= vals[who, "code"] <= 63:
            raise ModelError(f"the {who}' trim code {vals[who, 'code']!r} is not a code of 0..63")
    return {"pretrim_error_mv": abs(vals["model", "pretrim_mv"] - vals["transistors", "pretrim_mv"]),
            "code_error": int(abs(vals["model", "code"] - vals["transistors", "code"]))}


def measure(folder, header, netlist, root=ROOT, g4=0):
    folder = Path(folder)
    path_dir = folder / "path"
    proc = start_run(path_dir, path_deck(header, netlist, root, g4))
    try:
        params, source = block_params(folder, header, netlist, root, g4)
    except BaseException:
        proc.wait()
        raise
    write_params(folder, params, source, g4)
    tr_frames, tr_cal = path_frames(path_dir, proc)
    m_frames, m_cal = run_model(folder / "model_run", fixture_params(root)["trst_ns"], root, g4)
    fig = compare(tr_frames, m_frames)
    fig.update({"code_transistors": tr_cal["code"], "code_model": m_cal["code"],
                "pretrim_transistors_mv": tr_cal["pretrim_mv"], "pretrim_model_mv": m_cal["pretrim_mv"],
                "residual_transistors_mv": tr_cal["residual_mv"], "residual_model_mv": m_cal["residual_mv"]})
    fig.update(calibration_errors(tr_cal, m_cal))
    fig["gain4"] = 1 if g4 else 0
    names = ("ALPHA4", "G_CA4", "STEP4_V") if g4 else ("ALPHA", "G_CA", "STEP_V")
    for k in ("CINT_F", "GSF") + names + ("HALF_LSB",):
        fig[f"param_{k.lower()}"] = params[k]
    return fig


def gain_mode(env_value):
    """The row's gain (signoff's SIGNOFF_GAIN4, from at = {gain4 = 1}): 0 (x2, also when unset) or 1."""
    if env_value is None or env_value.strip() == "":
        return 0
    try:
        g = float(env_value)
    except ValueError:
        raise ModelError(f"SIGNOFF_GAIN4 = {env_value!r} is not 0 or 1") from None
    if g not in (0.0, 1.0):
        raise ModelError(f"SIGNOFF_GAIN4 = {env_value!r} is not 0 or 1")
    return int(g)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m arclume.bench.model   (from signoff, which sets SIGNOFF_*)",
              file=sys.stderr)
        return 2
    try:
        env = signoff_env(("DIR", "HEADER", "NETLIST"), ModelError)
        fig = measure(env["DIR"], env["HEADER"], env["NETLIST"], g4=gain_mode(os.environ.get("SIGNOFF_GAIN4")))
    except (ModelError, WaveformError, ValueError, OSError, subprocess.TimeoutExpired) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    print_figures(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
