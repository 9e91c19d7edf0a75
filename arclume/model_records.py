"""Records of the real-number model too long for CI: `make model-records` (benches/records.mk).

    python3 -m arclume.model_records runs  build/records/model
    python3 -m arclume.model_records write build/records/model doc/model-records.md doc/img/residual_hist.png

The target first makes, in a copy of the tree (DIR/tree), one `signoff sim` at a time: the model bench
at tt, ss and ff (the model's parameters from the block benches of the tree as it is, and its gain
row), the transistors' range and early benches at the same corners, the noise bench at tt and the cal
bench at tt with 20 mismatch seeds. `runs` then runs the model with the controller in Icarus, two runs
at a time, on the parameters that each corner's model bench wrote (run/model.C/spec/model/C/params.svh):

  lin.C       benches/model/model_linearity.sv: one calibration, then a frame at every 0.25 fC from
              0 to 75 fC (301 frames)
  lin_tr.C    the same bench at the twelve charges that the transistors' range run measured at C
  early.C     benches/model/model_early.sv: rst_n released 1.0 to 12.0 us after the supplies start,
              in 0.1 us steps (at T + 0.02 us, the fixture's phase between clock edges), 111 releases
  early_tr.C  the same bench at the transistors' early releases (signoff/arclume.toml's row)
  residual.tt benches/model/model_residual.sv: 10,000 channels, each a draw of the model's mismatch
              terms, and the noise frozen into each transfer
  residual_tr.tt  the first 20 of those channels (the cal bench's 20 seeds' job)

The draws of the residual record (icarus/draws.txt, fixed seed DRAW_SEED) take:
  comparator offset  mean CMP_OFFSET_V of model.tt, sigma of doc/mismatch.md's comparator_offset_seeds
  pre-trim offset    mean OUT_OFFSET_V of model.tt, sigma of doc/mismatch.md's pretrim_offset (its tt
                     row, or where it has none the largest of its corners)
  trim bit k         TRIM_Wk_LSB of model.tt times (1 + N(0, s_k)), s_k = MIM_MISMATCH_UM / sqrt(n_k A):
                     n_k unit capacitors of area A (W x L of the CUk_* devices of xschem/trim_dac.sch)
  frozen noise       rms at OUT sqrt(read_noise^2 - ctia^2) from the noise run at tt (85 C): the
                     calibration transfer holds the pixel in reset, so the CTIA's part is left out
What the draws were made from is kept in icarus/inputs.json.

`write` writes the markdown record and the residual histogram from what the runs left in DIR alone.

The record folder:
    stamp.txt, runs.txt, NAME.log, NAME.status, run/NAME/   the signoff runs, as benches/records.mk
                                                           leaves them (arclume/records.py reads them)
    icarus/inputs.json    the draws' sources and sigmas
    icarus/draws.txt      the residual record's channels: k cmp_offset_v out_offset_v w0..w5 seed
    icarus/runs.txt       one line an Icarus run: NAME BENCH CORNER
    icarus/NAME/          its inputs (charges.txt, releases.txt), sim.vvp and compile.log
    icarus/NAME.log       what vvp printed
    icarus/NAME.status    'compile' and 'command' (iverilog's and vvp's), 'exit', 'compile_cpu_s', and
                          'user_s', 'sys_s', 'wall_s' of vvp (each process's own, os.wait4); or
                          'skipped WHY' where an input it needs was not made

A run that failed, or that could not run, is shown as a failure in the record. A file that should be
there and is not, or that does not read as its writer writes it, is an error: nothing is written.
"""

import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from arclume import records
from arclume.measure import linearity, readout
from arclume.records import RecordError

CORNERS = ("tt", "ss", "ff")
CONFIG = "signoff/arclume.toml"

# --- the records' stimuli ----------------------------------------------------------------------------
FINE_STEP_FC = 0.25
FINE_TOP_FC = 75.0
TABLE_FC = (0.0, 10.0, 20.0, 40.0, 60.0, 75.0)      # OUT at a few charges
EARLY_FROM_US, EARLY_TO_US, EARLY_STEP_US = 1.0, 12.0, 0.1
EARLY_PHASE_US = 0.02          # the fixture's trel sits 20 ns after a clock edge (trst = 11.02u)
N_CHANNELS = 10000
N_SEEDS = 20                   # the cal bench's seeds, for the time ratio
DRAW_SEED = 20261223
OFFSET_LIMIT_MV = 4.0          # the residual row's limit, and the early row's
# The kit's MIM area mismatch: sigma(dC/C) = 0.47 % um / sqrt(area). Taken as the spread of one
# capacitor (not of a pair's difference), which is the larger reading.
MIM_MISMATCH_UM = 0.0047

BENCHES = {
    "linearity": ("benches/model/model_linearity.sv", "model_linearity"),
    "residual": ("benches/model/model_residual.sv", "model_residual"),
    "early": ("benches/model/model_early.sv", "model_early"),
}
# compiled with every record top (charge_window serves the linearity bench)
CONTROL_SRC = ("rtl/arclume_ctrl.sv", "model/arclume_channel_model.sv", "benches/model/charge_window.sv")
ICARUS_TIMEOUT_S = 1800


# --- statistics ---------------------------------------------------------------------------------

def magnitude_stats(values, limit=OFFSET_LIMIT_MV):
    """Figures of |x| over a set of signed values: n, mean, sigma (n - 1), the 99.9 % point (numpy's
    linear interpolation between order statistics), the worst (largest |x|, with its index; the first
    of equal ones) and how many lie beyond the limit (strictly)."""
    x = np.abs(np.asarray(values, dtype=float))
    if x.ndim != 1 or len(x) == 0:
        raise RecordError("no values to sum up")
    if not np.all(np.isfinite(x)):
        raise RecordError("a value is not finite")
    k = int(np.argmax(x))
    return {"n": len(x), "mean": float(np.mean(x)),
            "sigma": float(np.std(x, ddof=1)) if len(x) > 1 else 0.0,
            "p999": float(np.percentile(x, 99.9)), "worst": float(x[k]), "worst_index": k,
            "beyond": int(np.count_nonzero(x > limit))}


def histogram(values, width, top):
    """Counts of values in bins [k w, (k + 1) w) from 0 to top (the last bin also takes top itself)."""
    edges = np.arange(0.0, top + width * 0.5, width)
    if len(edges) < 2:
        raise RecordError("a histogram needs one bin at least")
    counts, _ = np.histogram(values, bins=edges)
    return counts, edges


def ratio(transistor_s, model_s):
    """How many times the model's CPU seconds go into the transistors'."""
    if transistor_s is None or model_s is None:
        return None
    if model_s <= 0 or transistor_s <= 0:
        raise RecordError(f"CPU seconds must be positive: transistors {transistor_s}, model {model_s}")
    return transistor_s / model_s


def classify_release(sat, err, dark_mv, limit=OFFSET_LIMIT_MV):
    """'flagged' when cal_sat or cal_err rose; else 'right' within the limit, 'wrong' beyond it."""
    if sat or err:
        return "flagged"
    return "right" if abs(dark_mv) <= limit else "wrong"


def bit_sigmas(units, area_um2, mismatch_um=MIM_MISMATCH_UM):
    """Relative sigma of each trim bit's capacitance: n_k units of area A in parallel."""
    if area_um2 <= 0 or any(n <= 0 for n in units):
        raise RecordError(f"trim units: counts {units}, area {area_um2} um2")
    return [mismatch_um / math.sqrt(n * area_um2) for n in units]


def draw_channels(n, seed, cmp_mean_v, cmp_sigma_v, pre_mean_v, pre_sigma_v, weights, weight_rel_sigmas):
    """n channels: [(cmp_offset_v, out_offset_v, (w0..w5), noise_seed)]. The normal deviates come a
    channel at a time from one generator and the noise seeds from another, so that the first k
    channels are the same whatever n is."""
    if len(weights) != 6 or len(weight_rel_sigmas) != 6:
        raise RecordError("six trim weights and six sigmas are needed")
    z = np.random.default_rng([seed, 0]).standard_normal((n, 8))
    seeds = np.random.default_rng([seed, 1]).integers(1, 2 ** 31 - 1, size=n)
    cmp = cmp_mean_v + cmp_sigma_v * z[:, 0]
    pre = pre_mean_v + pre_sigma_v * z[:, 1]
    w = np.asarray(weights, float) * (1.0 + np.asarray(weight_rel_sigmas, float) * z[:, 2:8])
    return [(float(cmp[k]), float(pre[k]), tuple(float(v) for v in w[k]), int(seeds[k])) for k in range(n)]


# --- reading the inputs -------------------------------------------------------------------------

def read_params(path):
    """A model bench's params.txt -> {NAME: value}."""
    if not os.path.exists(path):
        raise RecordError(f"{path}: missing")
    params = {}
    for n, line in enumerate(open(path), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        m = re.fullmatch(rf"([A-Z][A-Z0-9_]*) = ({records.NUMBER})(?:\s+#.*)?", line)
        if not m:
            raise RecordError(f"{path}:{n}: not 'NAME = value  # source': {line!r}")
        params[m[1]] = float(m[2])
    for need in ("CMP_OFFSET_V", "OUT_OFFSET_V", "STEP_V") + tuple(f"TRIM_W{k}_LSB" for k in range(6)):
        if need not in params:
            raise RecordError(f"{path}: no {need}")
    return params


def read_mismatch_md(path):
    """doc/mismatch.md -> ({(item, corner): {'sigma', 'mean', 'unit', 'n'}}, the line naming its run)."""
    if not os.path.exists(path):
        raise RecordError(f"{path}: missing")
    text = open(path).read()
    run = re.search(r"^- Run: (.+)$", text, re.MULTILINE)
    if not run:
        raise RecordError(f"{path}: no '- Run:' line naming the run")
    lines = text.splitlines()
    try:
        at = next(i for i, ln in enumerate(lines) if ln.startswith("| item | run | seeds | mean | sigma |"))
    except StopIteration:
        raise RecordError(f"{path}: no table of items") from None
    items = {}
    for line in lines[at + 2:]:
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip("|").split("|")]
        m = re.fullmatch(r"`(\w+)` at (\w+)", cells[1]) if len(cells) >= 5 else None
        if not m:
            continue          # a run that did not end, or an item not run: no figures
        mean = re.fullmatch(rf"({records.NUMBER}) ?(\S*)", cells[3])
        sigma = re.fullmatch(rf"({records.NUMBER}) ?(\S*)", cells[4])
        if not (mean and sigma and re.fullmatch(r"\d+", cells[2])):
            raise RecordError(f"{path}: a row does not read: {line!r}")
        items[(cells[0], m[2])] = {"n": int(cells[2]), "mean": float(mean[1]), "sigma": float(sigma[1]),
                                  "unit": sigma[2], "bench": m[1]}
    if not items:
        raise RecordError(f"{path}: the table holds no item")
    return items, run[1]


def mismatch_sigma(items, item, unit="mV"):
    """(sigma, corner) of an item: its tt row, or where it has none the largest of its corners."""
    rows = {corner: v for (name, corner), v in items.items() if name == item}
    if not rows:
        raise RecordError(f"doc/mismatch.md: no row {item}")
    for corner, v in rows.items():
        if v["unit"] != unit:
            raise RecordError(f"doc/mismatch.md: {item} at {corner} in {v['unit']!r}, not {unit}")
    if "tt" in rows:
        return rows["tt"]["sigma"], "tt"
    corner = max(rows, key=lambda c: (rows[c]["sigma"], c))
    return rows[corner]["sigma"], corner


def read_trim_units(path):
    """xschem/trim_dac.sch -> (units of each bit 0..5, unit area um2): the CUk_i MIM devices, all of one
    size, bit k holding 2^k of them."""
    if not os.path.exists(path):
        raise RecordError(f"{path}: missing")
    found = re.findall(r"\{name=CU(\d)_(\d+) model=cap_mim\S* W=([\d.]+) L=([\d.]+) MF=(\d+)", open(path).read())
    if not found:
        raise RecordError(f"{path}: no CUk_i unit capacitors")
    units = [0] * 6
    sizes = set()
    for bit, _, w, l, mf in found:
        if int(bit) > 5:
            raise RecordError(f"{path}: unit of bit {bit}")
        units[int(bit)] += int(mf)
        sizes.add((float(w), float(l)))
    if len(sizes) != 1:
        raise RecordError(f"{path}: unit capacitors of {len(sizes)} sizes: {sorted(sizes)}")
    if units != [2 ** k for k in range(6)]:
        raise RecordError(f"{path}: units per bit {units}, not binary")
    (w, l), = sizes
    return units, w * l, (w, l)


def release_list(toml_path):
    """The transistors' early releases (ns), from the row on early.unflagged_offset_mv."""
    try:
        cfg = tomllib.load(open(toml_path, "rb"))
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise RecordError(f"{toml_path}: {exc}") from None
    for spec in cfg.get("spec", []):
        if spec.get("figure") == "early.unflagged_offset_mv":
            out = []
            for v in spec.get("at", {}).get("trel", []):
                m = re.fullmatch(r"([\d.]+)u", str(v))
                if not m:
                    raise RecordError(f"{toml_path}: trel {v!r} is not in us")
                out.append(float(m[1]) * 1e3)
            if out:
                return out
    raise RecordError(f"{toml_path}: no row on early.unflagged_offset_mv with at.trel")


# --- the signoff runs ----------------------------------------------------------------------------

def read_signoff(folder, name):
    """One `signoff sim` of the record, as arclume.records reads every record's runs: its end, CPU
    time, printed figures at each point ('tt', 'tt trel=3.02u', 'tt mismatch') under 'summaries',
    rows, the netlists signoff said it ran, and values.csv."""
    return records.read_run(folder, name, CONFIG)


def figure(run, where, name):
    """A printed figure as a number; None if the run has no figures there (a failed run)."""
    if run["state"] != "ended":
        return None
    figs = run["summaries"].get(where)
    if figs is None:
        raise RecordError(f"{run['name']}: no figures printed at {where!r} "
                          f"(printed at: {', '.join(run['summaries']) or 'none'})")
    if name not in figs:
        raise RecordError(f"{run['name']}: no figure {name} at {where!r}")
    value = figs[name]
    if not re.fullmatch(records.NUMBER, value):
        raise RecordError(f"{run['name']}: {name} = {value!r} at {where!r} is not one number")
    return float(value)


def range_points(run):
    """The transistors' range frames at the run's corner: [(charge fC, OUT V)], in frame order."""
    if run["state"] != "ended":
        return None
    figs = run["summaries"].get(run["corner"])
    if figs is None:
        raise RecordError(f"{run['name']}: no figures at {run['corner']}")
    ks = sorted(int(m[1]) for key in figs if (m := re.fullmatch(r"frame(\d+)_charge_fc", key)))
    if len(ks) < 3 or ks != list(range(len(ks))):
        raise RecordError(f"{run['name']}: frames {ks} printed, not 0..N")
    return [(figure(run, run["corner"], f"frame{k:02d}_charge_fc"),
             figure(run, run["corner"], f"frame{k:02d}_out_v")) for k in ks]


def params_dir(folder, corner):
    return os.path.join(folder, "run", f"model.{corner}", "spec", "model", corner)


# --- the Icarus runs -----------------------------------------------------------------------------

def wait_timed(cmd, cwd, stdout, timeout_s=ICARUS_TIMEOUT_S):
    """Run cmd; (exit code, user s, sys s, wall s) of that process alone (os.wait4)."""
    t0 = time.monotonic()
    proc = subprocess.Popen(cmd, cwd=cwd, stdout=stdout, stderr=subprocess.STDOUT)
    deadline = t0 + timeout_s
    while True:
        pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            proc.kill()
            pid, status, usage = os.wait4(proc.pid, 0)
            break
        time.sleep(0.02)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, usage.ru_utime, usage.ru_stime, time.monotonic() - t0


def icarus_job(folder, job):
    """Compile and run one Icarus job; write icarus/NAME.log and icarus/NAME.status."""
    folder = os.path.abspath(folder)      # iverilog and vvp run in icarus/NAME
    ica = os.path.join(folder, "icarus")
    name = job["name"]
    status_path = os.path.join(ica, name + ".status")
    if job.get("skip"):
        with open(status_path, "w") as fh:
            fh.write(f"skipped {job['skip']}\n")
        return
    work = os.path.join(ica, name)
    os.makedirs(work, exist_ok=True)
    for fname, text in job["files"].items():
        with open(os.path.join(work, fname), "w") as fh:
            fh.write(text)
    tree = os.path.join(folder, "tree")
    src, top = BENCHES[job["bench"]]
    cmd = ["iverilog", "-g2012", "-I", os.path.abspath(job["params"]), "-o", os.path.join(work, "sim.vvp"), "-s", top]
    cmd += [f"-P{top}.{k}={v}" for k, v in job.get("defines", {}).items()]
    cmd += [os.path.join(tree, s) for s in CONTROL_SRC + (src,)]
    with open(os.path.join(work, "compile.log"), "w") as log:
        rc_c, u_c, s_c, _ = wait_timed(cmd, work, log)
    lines = [f"compile {' '.join(cmd)}"]
    if rc_c != 0:
        lines += [f"exit {rc_c}", f"compile_cpu_s {u_c + s_c:.4f}"]
        with open(os.path.join(ica, name + ".log"), "w") as fh:
            fh.write(open(os.path.join(work, "compile.log")).read())
    else:
        run = ["vvp", "-n", os.path.join(work, "sim.vvp")] + job["plusargs"]
        with open(os.path.join(ica, name + ".log"), "w") as log:
            rc, u, s, wall = wait_timed(run, work, log)
        lines += [f"command {' '.join(run)}", f"exit {rc}", f"compile_cpu_s {u_c + s_c:.4f}",
                  f"user_s {u:.4f}", f"sys_s {s:.4f}", f"wall_s {wall:.3f}"]
    with open(status_path + ".part", "w") as fh:
        fh.write("\n".join(lines) + "\n")
    os.replace(status_path + ".part", status_path)


def residual_inputs(folder):
    """The residual record's draws, from the tree's doc/mismatch.md and xschem/trim_dac.sch and from
    the model and noise runs at tt. Returns (inputs dict, None) or (None, why it cannot run)."""
    tree = os.path.join(folder, "tree")
    items, mm_run = read_mismatch_md(os.path.join(tree, "doc", "mismatch.md"))
    sig_cmp, c_cmp = mismatch_sigma(items, "comparator_offset_seeds")
    sig_pre, c_pre = mismatch_sigma(items, "pretrim_offset")
    units, area, (w_um, l_um) = read_trim_units(os.path.join(tree, "xschem", "trim_dac.sch"))
    rel = bit_sigmas(units, area)
    dnl = {k: v for (name, k), v in items.items() if name == "trim_dnl_seeds"}
    p_path = os.path.join(params_dir(folder, "tt"), "params.txt")
    if not os.path.exists(p_path):
        return None, f"no params.txt from model.tt ({p_path})"
    params = read_params(p_path)
    noise = read_signoff(folder, "noise.tt")
    if noise["state"] != "ended":
        return None, f"the noise run at tt {noise['state']}: {records.short(noise['fault'], 200)}"
    where = next((w for w in noise["summaries"] if w.startswith("tt")), None)
    if where is None:
        return None, "the noise run printed no figures at tt"
    read_uv, ctia_uv = figure(noise, where, "read_noise_uv"), figure(noise, where, "noise_ctia_uv")
    if not 0 <= ctia_uv < read_uv:
        raise RecordError(f"noise.tt: CTIA part {ctia_uv} uV is not below the read noise {read_uv} uV")
    weights = [params[f"TRIM_W{k}_LSB"] for k in range(6)]
    sig_w = [w * s for w, s in zip(weights, rel)]
    inputs = {
        "seed": DRAW_SEED, "channels": N_CHANNELS,
        "cmp_mean_v": params["CMP_OFFSET_V"], "cmp_sigma_v": sig_cmp * 1e-3, "cmp_sigma_corner": c_cmp,
        "pre_mean_v": params["OUT_OFFSET_V"], "pre_sigma_v": sig_pre * 1e-3, "pre_sigma_corner": c_pre,
        "pre_sigma_rows": {k: v["sigma"] for (name, k), v in items.items() if name == "pretrim_offset"},
        "mismatch_run": mm_run,
        "weights_lsb": weights, "weight_rel_sigma": rel, "weight_sigma_lsb": sig_w,
        "unit_w_um": w_um, "unit_l_um": l_um, "unit_area_um2": area, "units": units,
        "mim_mismatch_um": MIM_MISMATCH_UM,
        "dnl_31_32_sigma_lsb": math.sqrt(sum(s * s for s in sig_w)),
        "trim_dnl_seeds": {k: {"mean": v["mean"], "sigma": v["sigma"], "n": v["n"]} for k, v in dnl.items()},
        "noise_where": where, "read_noise_uv": read_uv, "ctia_noise_uv": ctia_uv,
        "noise_out_v": math.sqrt(read_uv ** 2 - ctia_uv ** 2) * 1e-6,
    }
    return inputs, None


def plan_jobs(folder):
    """Every Icarus job of the record, with its inputs, or with the reason it cannot run."""
    jobs = []
    fine = [k * FINE_STEP_FC for k in range(int(round(FINE_TOP_FC / FINE_STEP_FC)) + 1)]
    n_rel = int(round((EARLY_TO_US - EARLY_FROM_US) / EARLY_STEP_US)) + 1
    sweep = [(EARLY_FROM_US + k * EARLY_STEP_US + EARLY_PHASE_US) * 1e3 for k in range(n_rel)]
    tr_releases = release_list(os.path.join(folder, "tree", CONFIG))
    for corner in CORNERS:
        pdir = params_dir(folder, corner)
        no_params = None if os.path.exists(os.path.join(pdir, "params.svh")) else \
            f"no params.svh from the model bench at {corner} (model.{corner})"

        def job(name, bench, files, plusargs, defines=None, skip=None):
            jobs.append({"name": f"{name}.{corner}", "bench": bench, "corner": corner, "params": pdir,
                         "files": files, "plusargs": plusargs, "defines": defines or {},
                         "skip": no_params or skip})

        job("lin", "linearity", {"charges.txt": "".join(f"{q:.4f}\n" for q in fine)}, ["+charges=charges.txt"])
        tr = read_signoff(folder, f"range.{corner}")
        pts = range_points(tr)
        job("lin_tr", "linearity", {"charges.txt": "".join(f"{q:.6f}\n" for q, _ in pts or [])},
            ["+charges=charges.txt"],
            skip=None if pts else f"the transistors' range run at {corner} {tr['state']}: no charges")
        job("early", "early", {"releases.txt": "".join(f"{t:.3f}\n" for t in sweep)},
            ["+releases=releases.txt"], {"NREL": len(sweep)})
        job("early_tr", "early", {"releases.txt": "".join(f"{t:.3f}\n" for t in tr_releases)},
            ["+releases=releases.txt"], {"NREL": len(tr_releases)})
        if corner == "tt":
            inputs, why = residual_inputs(folder)
            draws = ""
            if inputs:
                ch = draw_channels(N_CHANNELS, DRAW_SEED, inputs["cmp_mean_v"], inputs["cmp_sigma_v"],
                                   inputs["pre_mean_v"], inputs["pre_sigma_v"], inputs["weights_lsb"],
                                   inputs["weight_rel_sigma"])
                draws = "".join(f"{k} {c:.9e} {o:.9e} " + " ".join(f"{w:.9f}" for w in ws) + f" {s}\n"
                                for k, (c, o, ws, s) in enumerate(ch))
                with open(os.path.join(folder, "icarus", "inputs.json"), "w") as fh:
                    json.dump(inputs, fh, indent=1)
                with open(os.path.join(folder, "icarus", "draws.txt"), "w") as fh:
                    fh.write(draws)
            draws_path = os.path.join(folder, "icarus", "draws.txt")
            noise = f"+noise_out_v={inputs['noise_out_v']:.9e}" if inputs else ""
            job("residual", "residual", {}, [f"+draws={draws_path}", noise], skip=why)
            job("residual_tr", "residual", {}, [f"+draws={draws_path}", noise, f"+n={N_SEEDS}"], skip=why)
    return jobs


def run_all(folder, workers=2):
    folder = os.path.abspath(folder)      # the runs work in folders of their own
    ica = os.path.join(folder, "icarus")
    os.makedirs(ica, exist_ok=True)
    jobs = plan_jobs(folder)
    with open(os.path.join(ica, "runs.txt"), "w") as fh:
        fh.write("".join(f"{j['name']} {j['bench']} {j['corner']}\n" for j in jobs))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for _ in pool.map(lambda j: icarus_job(folder, j), jobs):
            pass
    bad = []
    for j in jobs:
        st = read_icarus_status(os.path.join(ica, j["name"] + ".status"))
        state = f"skipped: {st['skipped']}" if st.get("skipped") else f"exit {st['exit']}"
        print(f"model-records: {j['name']}: {state}")
        if st.get("skipped") or st["exit"] != 0:
            bad.append(j["name"])
    return bad


# --- reading the Icarus runs ---------------------------------------------------------------------

FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+[pfnu]?s\)")
LINE = {
    "linearity": {
        "cal": re.compile(rf"cal ({records.NUMBER}) code (\d+) sat ([01]) err ([01]) residual_mv ({records.NUMBER})"),
        "frame": re.compile(rf"frame (\d+) q_set_fc ({records.NUMBER}) q_fc ({records.NUMBER}) out_v ({records.NUMBER})"),
        "done": re.compile(r"model_linearity: done (\d+) frames at \S+ ns"),
    },
    "residual": {
        "chan": re.compile(rf"chan (\d+) code (\d+) sat ([01]) err ([01]) pretrim_mv ({records.NUMBER}) "
                           rf"residual_mv ({records.NUMBER}) read_mv ({records.NUMBER})"),
        "done": re.compile(r"model_residual: done (\d+) channels at \S+ ns"),
    },
    "early": {
        "early": re.compile(rf"early (\d+) trel_ns ({records.NUMBER}) code (\d+) sat ([01]) err ([01]) "
                            rf"pretrim_mv ({records.NUMBER}) dark_mv ({records.NUMBER})"),
        "done": re.compile(r"model_early: done (\d+) releases at \S+ ns"),
    },
}


def read_icarus_status(path):
    if not os.path.exists(path):
        raise RecordError(f"{path}: missing: the Icarus run never ended")
    known = dict(records.read_keyed(path))
    if "skipped" in known:
        return {"skipped": known["skipped"] or "no reason given"}
    if "exit" not in known or not re.fullmatch(r"-?\d+", known["exit"]):
        raise RecordError(f"{path}: no 'exit N' line")
    st = {"skipped": None, "exit": int(known["exit"])}
    for key in ("compile_cpu_s", "user_s", "sys_s", "wall_s"):
        if key in known:
            if not re.fullmatch(records.NUMBER, known[key]):
                raise RecordError(f"{path}: {key} is not a number: {known[key]!r}")
            st[key] = float(known[key])
    if "compile_cpu_s" not in st:
        raise RecordError(f"{path}: no compile_cpu_s")
    st["run_cpu_s"] = st["user_s"] + st["sys_s"] if "user_s" in st and "sys_s" in st else None
    st["cpu_s"] = st["compile_cpu_s"] + (st["run_cpu_s"] or 0.0)
    return st


def parse_icarus_log(text, bench, where):
    """The printed lines of one run -> {kind: [tuple of fields]}; a line that is none of the bench's
    lines is garbled, and a run without its 'done' line did not end."""
    patterns = LINE[bench]
    found = {kind: [] for kind in patterns}
    for n, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        for kind, pat in patterns.items():
            if m := pat.fullmatch(line):
                found[kind].append(m.groups())
                break
        else:
            raise RecordError(f"{where}:{n}: not a line of the {bench} bench: {line!r}")
    if len(found["done"]) != 1:
        raise RecordError(f"{where}: no 'done' line: the run did not end")
    return found


def read_icarus(folder, name, bench):
    """One Icarus run: its status, and its readings if it ran to the end."""
    ica = os.path.join(folder, "icarus")
    st = read_icarus_status(os.path.join(ica, name + ".status"))
    run = {"name": name, "bench": bench, "status": st, "state": "ended", "fault": "", "data": None}
    if st["skipped"]:
        run.update(state="not run", fault=st["skipped"])
        return run
    log_path = os.path.join(ica, name + ".log")
    if not os.path.exists(log_path):
        raise RecordError(f"{log_path}: missing")
    text = open(log_path, errors="replace").read()
    if st["exit"] != 0 or st.get("run_cpu_s") is None:
        last = [ln for ln in text.splitlines() if ln.strip()]
        run.update(state="failed", fault=f"exit {st['exit']}: " + (last[-1] if last else "no output"))
        return run
    found = parse_icarus_log(text, bench, log_path)
    n_done = int(found["done"][0][0])
    if bench == "linearity":
        if len(found["cal"]) != 1:
            raise RecordError(f"{log_path}: {len(found['cal'])} calibration lines, not one")
        c = found["cal"][0]
        frames = [(int(k), float(qs), float(q), float(o)) for k, qs, q, o in found["frame"]]
        if [f[0] for f in frames] != list(range(n_done)):
            raise RecordError(f"{log_path}: frames {len(frames)} read, done says {n_done}")
        run["data"] = {"cal": {"code": int(c[1]), "sat": int(c[2]), "err": int(c[3]), "residual_mv": float(c[4])},
                       "frames": frames}
    elif bench == "residual":
        chans = found["chan"]
        if [int(c[0]) for c in chans] != list(range(n_done)):
            raise RecordError(f"{log_path}: {len(chans)} channel lines, done says {n_done}")
        arr = np.array([[float(v) for v in c[1:]] for c in chans])
        run["data"] = {"code": arr[:, 0].astype(int), "sat": arr[:, 1].astype(int), "err": arr[:, 2].astype(int),
                       "pretrim_mv": arr[:, 3], "residual_mv": arr[:, 4], "read_mv": arr[:, 5]}
    else:
        rel = sorted((int(e[0]), float(e[1]), int(e[2]), int(e[3]), int(e[4]), float(e[5]), float(e[6]))
                     for e in found["early"])
        if [r[0] for r in rel] != list(range(n_done)):
            raise RecordError(f"{log_path}: {len(rel)} release lines, done says {n_done}")
        run["data"] = [{"trel_ns": r[1], "code": r[2], "sat": r[3], "err": r[4], "pretrim_mv": r[5],
                        "dark_mv": r[6], "class": classify_release(r[3], r[4], r[6])} for r in rel]
    return run


def read_icarus_runs(folder):
    path = os.path.join(folder, "icarus", "runs.txt")
    if not os.path.exists(path):
        raise RecordError(f"{path}: missing: the Icarus runs were not made")
    runs = {}
    for n, line in enumerate(open(path), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] not in BENCHES:
            raise RecordError(f"{path}:{n}: not 'NAME BENCH CORNER': {line.strip()!r}")
        runs[words[0]] = read_icarus(folder, words[0], words[1])
    if not runs:
        raise RecordError(f"{path}: no run")
    return runs


# --- the record -------------------------------------------------------------------------------------

def fmt(x, spec=".4g", none="-"):
    return none if x is None else format(x, spec)


def ratio_words(r):
    return "-" if r is None else f"{r:,.0f}"


def trel_words(ns):
    return f"{ns / 1e3:.2f}"


def model_cpu(run):
    """CPU seconds of an Icarus run: compile and run. None where it did not run to its end."""
    return run["status"]["cpu_s"] if run["state"] == "ended" else None


def linearity_figures(q_fc, out_v):
    """linear_range_v and inl_pct as the range row computes them (arclume.measure.linearity)."""
    q, out = np.asarray(q_fc) * 1e-15, np.asarray(out_v)
    try:
        inl = 100.0 * linearity.inl_over_span(q, out, readout.SPAN_V)
    except linearity.LinearityError as exc:
        inl = None
        note = str(exc)
    else:
        note = ""
    return {"linear_range_v": linearity.linear_range(q, out, readout.MAX_INL), "inl_pct": inl, "note": note}


def write_histogram(png, values_mv, seeds_mv, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    x = np.abs(values_mv)
    top = max(OFFSET_LIMIT_MV + 0.5, float(np.max(x)) * 1.05)
    counts, edges = histogram(x, 0.05, top)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.stairs(counts, edges, fill=True, alpha=0.6, label=f"model, {len(x):,} channels")
    ax.axvline(OFFSET_LIMIT_MV, color="k", ls="--", lw=1, label=f"limit {OFFSET_LIMIT_MV:g} mV")
    if seeds_mv is not None and len(seeds_mv):
        ymax = max(counts) if len(counts) else 1
        ax.plot(np.abs(seeds_mv), np.full(len(seeds_mv), 0.04 * ymax), "v", color="C3", ms=6,
                label=f"transistors, cal at tt, {len(seeds_mv)} seeds")
    ax.set_xlabel("|residual offset| after calibration (mV)")
    ax.set_ylabel("channels per 0.05 mV")
    ax.set_title(title, fontsize=8)
    ax.set_xlim(0, top)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def model_records_md(folder, png, command="make model-records"):
    stamp = records.read_keyed(os.path.join(folder, "stamp.txt")) \
        if os.path.exists(os.path.join(folder, "stamp.txt")) else None
    if stamp is None:
        raise RecordError(f"{folder}: no stamp.txt: not a record folder")
    names_path = os.path.join(folder, "runs.txt")
    if not os.path.exists(names_path):
        raise RecordError(f"{folder}: no runs.txt")
    sruns = {}
    for n, line in enumerate(open(names_path), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not re.fullmatch(r"\w+\.\w+", words[0]):
            raise RecordError(f"{names_path}:{n}: not 'BENCH.CORNER CONFIG': {line.strip()!r}")
        sruns[words[0]] = read_signoff(folder, words[0])
    need = [f"{b}.{c}" for b in ("model", "range", "early") for c in CORNERS] + ["noise.tt", "cal.tt"]
    missing = [n for n in need if n not in sruns]
    if missing:
        raise RecordError(f"{names_path}: no run {', '.join(missing)}")
    iruns = read_icarus_runs(folder)
    ineed = [f"{b}.{c}" for b in ("lin", "lin_tr", "early", "early_tr") for c in CORNERS] + \
        ["residual.tt", "residual_tr.tt"]
    missing = [n for n in ineed if n not in iruns]
    if missing:
        raise RecordError(f"{folder}/icarus/runs.txt: no run {', '.join(missing)}")

    failures = []
    out = ["# Records of the real-number model", ""]
    out += head_lines(stamp, sruns, iruns, folder, command)

    # --- the model's parameters and the design they come from
    out += ["", "## The model's parameters", ""]
    out.append("Each corner's parameters come from the model bench's block runs at that corner "
               "(`signoff sim signoff/arclume.toml model --corner C`, arclume/bench/model.py), "
               "written to run/model.C/spec/model/C/params.txt; the same run compares the model's "
               "conversion gain with a whole-path transistor run (row model_gain).")
    out.append("")
    for c in CORNERS:
        r = sruns[f"model.{c}"]
        out.append(f"- model.{c}: " + netlist_words(r) + "; " + run_end_words(r) + ".")
        if r["state"] != "ended":
            failures.append(f"The model bench at {c} {r['state']}: {records.short(r['fault'])}")
        for row in r["rows"]:
            if row["verdict"] in ("missed", "not measured"):
                failures.append(f"The model bench at {c}: row {row['name']} {row['status']}: {records.short(row['text'])}")
    shown = ("CINT_F", "GSF", "ALPHA", "G_CA", "CA_CURV_PER_V", "OUT_OFFSET_V", "STEP_V", "HALF_LSB",
             "CMP_OFFSET_V", "PIX_RISE_V", "PIX_RISE_DELAY_S", "PIX_SLEW_V_PER_S", "PIX_RISE_TAU_S")
    params = {}
    for c in CORNERS:
        p = os.path.join(params_dir(folder, c), "params.txt")
        params[c] = read_params(p) if os.path.exists(p) else None
    out += ["", "| parameter | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for k in shown:
        out.append(f"| {k} | " + " | ".join(fmt(params[c].get(k) if params[c] else None, ".5g") for c in CORNERS) + " |")
    out.append("| model_gain (gain_error_pct) | " + " | ".join(
        fmt(figure(sruns[f"model.{c}"], c, "gain_error_pct"), ".3g") for c in CORNERS) + " |")
    for label, key, spec in (("dark calibration's code", "code", ".0f"),
                             ("pre-trim offset (mV)", "pretrim", ".2f"),
                             ("residual after calibration (mV)", "residual", ".2f")):
        names = (f"{key}_model", f"{key}_transistors") if key == "code" else (f"{key}_model_mv", f"{key}_transistors_mv")
        out.append(f"| {label}, model / transistors | " + " | ".join(
            f"{fmt(figure(sruns[f'model.{c}'], c, names[0]), spec)} / {fmt(figure(sruns[f'model.{c}'], c, names[1]), spec)}"
            for c in CORNERS) + " |")
    out += ["", "The last rows are the model bench's own comparison: the model and a whole-path transistor "
            "run on the same stimulus (calibration, then frames of 0, 20 and 40 fC)."]

    times = []
    out += linearity_section(sruns, iruns, failures, times)
    plots = []
    out += residual_section(folder, sruns, iruns, failures, times, png, plots)
    out += early_section(sruns, iruns, failures, times)

    out += ["", "## Time: the model against the transistors", "",
            "CPU seconds (user and system). The transistors': the whole `signoff sim` of the job "
            "(/usr/bin/time over signoff and its children: netlisting, extraction of the drawn blocks, "
            "ngspice, the post script). The model's: Icarus compiling the bench and vvp running it "
            "(os.wait4 of each process) for the same points.", "",
            "| job | transistors | CPU s | model run | CPU s (compile + run) | ratio |", "|---|---|---|---|---|---|"]
    for job, tr, mr in times:
        t_s = tr["cpu_s"] if tr["state"] == "ended" else None
        m_s = model_cpu(mr)
        run_s = mr["status"].get("run_cpu_s") if mr["state"] == "ended" else None
        out.append(f"| {job} | `{tr['name']}` | {fmt(t_s, '.1f')} | `{mr['name']}` | "
                   f"{fmt(m_s, '.3f')} ({fmt(mr['status'].get('compile_cpu_s') if mr['state'] == 'ended' else None, '.3f')}"
                   f" + {fmt(run_s, '.3f')}) | {ratio_words(ratio(t_s, m_s))} |")
    full = [(n, r) for n, r in iruns.items() if n.split(".")[0] in ("lin", "residual", "early")]
    out += ["", "The records' own model runs, for scale: " + "; ".join(
        f"`{n}` {fmt(model_cpu(r), '.2f')} s" if r["state"] == "ended" else f"`{n}` {r['state']}"
        for n, r in full) + " (CPU, compile and run)."]
    out += ["", "## Failures", ""]
    for name, r in iruns.items():
        if r["state"] != "ended":
            failures.append(f"Icarus run {name} {r['state']}: {records.short(r['fault'])}")
    for name, r in sruns.items():
        if r["state"] != "ended" and not name.startswith("model."):
            failures.append(f"`signoff sim` {name} {r['state']}: {records.short(r['fault'])}")
    out += [f"- {f}" for f in failures] or ["None: every run ended, no release ended wrong and unflagged, "
                                            "no channel's residual lay beyond 4 mV, and every row was met."]
    return "\n".join(out).rstrip() + "\n", failures, plots


def run_end_words(run):
    if run["state"] != "ended":
        return f"**{run['state']}**: {records.short(run['fault'], 200)}"
    rows = "; ".join(records.verdict_words(r) for r in run["rows"]) or "no row"
    return f"exit {run['exit']}, {rows}, CPU {fmt(run['cpu_s'], '.0f')} s"


def netlist_words(run):
    """The netlists signoff wrote for the run (run/NAME/netlists: NAME.spice extracted, NAME.schematic.spice
    schematic), and what it printed of them."""
    cells = run.get("cells")
    parts = []
    if cells:
        parts = [f"{kind} {', '.join(cells[key])}" for key, kind in
                 (("extracted", "extracted layout of"), ("schematic", "schematic of")) if cells[key]]
    if run["netlists"]:
        parts.append(f"signoff printed \"{run['netlists']}\"")
    return "; ".join(parts) or "no netlist recorded"


def head_lines(stamp, sruns, iruns, folder, command):
    first = records.stamp_values(stamp, "started")
    last = records.stamp_values(stamp, "finished")
    commit = records.stamp_values(stamp, "commit")
    changed = [v.split()[-1] for v in records.stamp_values(stamp, "changed")]
    cpu_s = [r["cpu_s"] for r in sruns.values() if r["cpu_s"] is not None]
    cpu_i = [r["status"]["cpu_s"] for r in iruns.values() if not r["status"]["skipped"]]
    lines = [
        f"Generated by `{command}`: benches/records.mk makes the runs in a copy of the tree taken when "
        f"it starts ({folder}/tree), one `signoff sim` at a time, then the model's runs in Icarus "
        f"(`python3 -m arclume.model_records runs`), then `python3 -m arclume.model_records write` "
        f"writes this file and doc/img/residual_hist.png from what the runs left in {folder}/ alone. "
        "Do not edit it by hand.",
        "",
        f"- Run: started {first[0] if first else 'unknown'}, finished {last[0] if last else 'not recorded'}; "
        f"commit {commit[0] if commit else 'unknown'}"
        + (f", with uncommitted changes to {len(changed)} files: {', '.join(changed)}" if changed
           else ", no uncommitted change") + ".",
    ]
    gds = records.stamp_values(stamp, "gds")
    if gds:
        lines.append("- Drawn blocks' GDS as built for the run (sha1): "
                     + ", ".join(f"{v.split()[0]} {v.split()[1]}" for v in gds) + ".")
    logic = records.stamp_values(stamp, "logic")
    if logic:
        lines.append("- Logic for d_cosim (sha1): " + ", ".join(logic) + ".")
    lines.append(f"- {len(sruns)} `signoff sim` runs, CPU {sum(cpu_s) / 60:.1f} min; {len(iruns)} Icarus runs, "
                 f"CPU {sum(cpu_i):.1f} s (user and system).")
    lines += ["", "Design state, from the netlists that signoff wrote for each run (a bench instantiates "
              "the cells it needs of them) and the line it printed:"]
    for name, r in sruns.items():
        lines.append(f"- `{name}`: {netlist_words(r)}.")
    lines += ["", "Every figure below is from the runs named beside it: the model's from Icarus on the "
              "parameters of that corner's model bench run, the transistors' from `signoff sim` on "
              "the netlists above (core extracted where it says so, the rest schematic)."]
    return lines


def linearity_section(sruns, iruns, failures, times):
    out = ["", "## 1. Linearity over 0-75 fC", "",
           f"The model (`lin.C`): one dark calibration, then a frame at every {FINE_STEP_FC:g} fC from 0 "
           f"to {FINE_TOP_FC:g} fC ({int(FINE_TOP_FC / FINE_STEP_FC) + 1} frames, benches/model/model_linearity.sv); "
           "linear_range_v and inl_pct as the range row computes them (arclume.measure.linearity over "
           f"every point, span {readout.SPAN_V:g} V above dark, INL limit {100 * readout.MAX_INL:g} %). "
           "The transistors (`range.C`): the range bench's 12 frames, as signoff printed them. "
           "`lin_tr.C` runs the model at the transistors' 12 measured charges. Both sweeps top at 75 fC: "
           "a linear range equal to the whole span above dark means every point lies within 1 % INL.", "",
           "| corner | model linear_range_v | model inl_pct | model on the 12 charges: linear_range_v, inl_pct "
           "| transistors linear_range_v | transistors inl_pct | model calibration |",
           "|---|---|---|---|---|---|---|"]
    tables, comps = [], []
    for c in CORNERS:
        m, mt, tr = iruns[f"lin.{c}"], iruns[f"lin_tr.{c}"], sruns[f"range.{c}"]
        times.append((f"range at {c}, 12 frames", tr, mt))
        cells = []
        if m["state"] == "ended":
            fr = m["data"]["frames"]
            q, o = [f[2] for f in fr], [f[3] for f in fr]
            dq = max(abs(f[2] - f[1]) for f in fr)
            if dq > 1e-3:
                raise RecordError(f"lin.{c}: the model integrated {dq:.4g} fC off the charge asked")
            lf = linearity_figures(q, o)
            cal = m["data"]["cal"]
            cells += [fmt(lf["linear_range_v"], ".4g"), fmt(lf["inl_pct"], ".3g", "none: " + lf["note"])]
            if cal["sat"] or cal["err"]:
                failures.append(f"lin.{c}: the model's dark calibration ended flagged (sat {cal['sat']}, err {cal['err']})")
            calw = f"code {cal['code']}, residual {cal['residual_mv']:.3f} mV, sat {cal['sat']}, err {cal['err']}"
            dark = o[0]
            row = [f"{qq:g}" for qq in TABLE_FC]
            vals = []
            for qq in TABLE_FC:
                k = int(np.argmin(np.abs(np.asarray(q) - qq)))
                if abs(q[k] - qq) > 1e-6:
                    raise RecordError(f"lin.{c}: no frame at {qq} fC")
                vals.append((o[k], o[k] - dark))
            tables.append((c, row, vals))
        else:
            cells += [f"**{m['state']}**", ""]
            calw = "-"
        if mt["state"] == "ended":
            fr = mt["data"]["frames"]
            lt = linearity_figures([f[2] for f in fr], [f[3] for f in fr])
            cells.append(f"{lt['linear_range_v']:.4g}, {fmt(lt['inl_pct'], '.3g', 'none')}")
        else:
            cells.append(f"**{mt['state']}**")
        cells += [fmt(figure(tr, c, "linear_range_v"), ".4g", f"**{tr['state']}**"),
                  fmt(figure(tr, c, "inl_pct"), ".3g", "-"), calw]
        out.append(f"| {c} | " + " | ".join(cells) + " |")
        for row in tr["rows"]:
            if row["verdict"] in ("missed", "not measured"):
                failures.append(f"range.{c}: row {row['name']} {row['status']}: {records.short(row['text'])}")
        if mt["state"] == "ended" and tr["state"] == "ended":
            comps.append((c, range_points(tr), mt["data"]["frames"]))
    if tables:
        out += ["", "OUT of the model at a few charges (`lin.C`), and above its dark frame:", "",
                "| corner | " + " | ".join(f"{q:g} fC" for q in TABLE_FC) + " |", "|---" * (len(TABLE_FC) + 1) + "|"]
        for c, _, vals in tables:
            out.append(f"| {c} | " + " | ".join(f"{v:.4f} V (+{d:.4f})" for v, d in vals) + " |")
    for c, pts, fr in comps:
        if len(pts) != len(fr):
            raise RecordError(f"lin_tr.{c}: {len(fr)} frames for the transistors' {len(pts)}")
        out += ["", f"Point by point at {c}: the transistors (`range.{c}`) and the model at the same charges "
                f"(`lin_tr.{c}`); above dark is OUT minus each one's own 0 fC frame.", "",
                "| charge fC | transistors OUT V | model OUT V | difference mV | transistors above dark V "
                "| model above dark V | difference mV | difference % |", "|---|---|---|---|---|---|---|---|"]
        d_tr, d_m = pts[0][1], fr[0][3]
        worst = 0.0
        for (q, o_tr), f in zip(pts, fr):
            if abs(f[2] - q) > 1e-3:
                raise RecordError(f"lin_tr.{c}: the model's charge {f[2]} fC against the transistors' {q} fC")
            a_tr, a_m = o_tr - d_tr, f[3] - d_m
            worst = max(worst, abs(a_m - a_tr))
            pct = f"{100 * (a_m - a_tr) / a_tr:+.2f}" if a_tr > 0 else "-"
            out.append(f"| {q:.3f} | {o_tr:.4f} | {f[3]:.4f} | {1e3 * (f[3] - o_tr):+.2f} | {a_tr:.4f} | "
                       f"{a_m:.4f} | {1e3 * (a_m - a_tr):+.2f} | {pct} |")
        out += ["", f"Largest difference above dark at {c}: {1e3 * worst:.1f} mV."]
    return out


def residual_section(folder, sruns, iruns, failures, times, png, plots):
    out = ["", "## 2. Residual offset over 10,000 channels at tt", ""]
    r, rt, cal = iruns["residual.tt"], iruns["residual_tr.tt"], sruns["cal.tt"]
    times.append((f"cal at tt, {N_SEEDS} seeds (signoff also runs the nominal: {N_SEEDS + 1} runs)", cal, rt))
    seeds = None
    if cal["state"] == "ended":
        vals = cal["values"].get("residual_offset")
        if not vals or len(vals) != N_SEEDS:
            raise RecordError(f"cal.tt: {len(vals or [])} residual_offset values, not {N_SEEDS}")
        seeds = np.array([v for _, v in vals])
        pre_seeds = np.array([v for _, v in cal["values"].get("pretrim_offset", [])])
    inputs_path = os.path.join(folder, "icarus", "inputs.json")
    if r["state"] != "ended":
        out.append(f"**{r['state']}**: {records.short(r['fault'])}")
        return out
    if not os.path.exists(inputs_path):
        raise RecordError(f"{inputs_path}: missing, yet residual.tt ran")
    try:
        inp = json.load(open(inputs_path))
    except json.JSONDecodeError as exc:
        raise RecordError(f"{inputs_path}: {exc}") from None
    d = r["data"]
    n = len(d["residual_mv"])
    if n != inp["channels"]:
        raise RecordError(f"residual.tt: {n} channels read, {inp['channels']} drawn")
    flagged = (d["sat"] == 1) | (d["err"] == 1)
    s = magnitude_stats(d["residual_mv"])
    s_ok = magnitude_stats(d["residual_mv"][~flagged]) if np.any(~flagged) and np.any(flagged) else None
    noise_seen = np.std(d["read_mv"] - d["residual_mv"], ddof=1)
    w_rel = inp["weight_rel_sigma"]
    out += [
        f"Each of {n:,} channels is one draw (icarus/draws.txt: numpy default_rng([{inp['seed']}, 0]) for the "
        f"normal deviates, default_rng([{inp['seed']}, 1]) for the noise seeds) of the "
        "model's mismatch terms, calibrated once by the controller in one Icarus run "
        "(benches/model/model_residual.sv, `residual.tt`), on the parameters of `model.tt`:", "",
        f"- comparator offset: mean {1e3 * inp['cmp_mean_v']:.4f} mV (CMP_OFFSET_V), sigma "
        f"{1e3 * inp['cmp_sigma_v']:.3f} mV (doc/mismatch.md, comparator_offset_seeds at {inp['cmp_sigma_corner']}; "
        f"that file's run: {inp['mismatch_run']})",
        f"- pre-trim offset: mean {1e3 * inp['pre_mean_v']:.3f} mV (OUT_OFFSET_V), sigma {1e3 * inp['pre_sigma_v']:.3f} mV "
        f"(doc/mismatch.md, pretrim_offset at {inp['pre_sigma_corner']}"
        + ("" if inp["pre_sigma_corner"] == "tt" else
           ": that file has no tt row, so the largest of its rows ("
           + ", ".join(f"{k} {v:.3g} mV" for k, v in sorted(inp["pre_sigma_rows"].items())) + ")") + ")",
        f"- trim bits: weight k = TRIM_Wk_LSB x (1 + N(0, s_k)), s_k = 0.47 %um / sqrt(2^k x A), A = "
        f"{inp['unit_w_um']:g} x {inp['unit_l_um']:g} um = {inp['unit_area_um2']:.4g} um2 (the CUk_i unit MIMs of "
        f"xschem/trim_dac.sch; the kit's MIM area mismatch, taken as one capacitor's spread): s_0 = "
        f"{100 * w_rel[0]:.3f} % .. s_5 = {100 * w_rel[5]:.3f} %, i.e. "
        + ", ".join(f"{v:.4f}" for v in inp["weight_sigma_lsb"]) + " LSB for bits 0..5. "
        f"The 31-to-32 transition then has a sigma of {inp['dnl_31_32_sigma_lsb']:.4f} LSB; for comparison, "
        "the transistor trim seeds' worst |DNL| (doc/mismatch.md, trim_dnl_seeds) has mean "
        + ", ".join(f"{v['mean']:.4g} LSB (sigma {v['sigma']:.3g}, {v['n']} seeds, at {k})"
                    for k, v in inp["trim_dnl_seeds"].items()) + ". The half unit keeps its nominal HALF_LSB.",
        f"- noise frozen into each transfer (design review R8): {1e6 * inp['noise_out_v']:.0f} uV rms at OUT, "
        f"sqrt(read^2 - ctia^2) with read_noise_uv = {inp['read_noise_uv']:.1f} and noise_ctia_uv = "
        f"{inp['ctia_noise_uv']:.1f} of `noise.tt` ({inp['noise_where']}): an estimate from .noise at 85 C, "
        "applied at tt; one draw each time S3 opens (the search's transfer and the check's). The noise that "
        f"the check transfer's readings carried has an rms of {1e3 * noise_seen:.0f} uV over the channels.", "",
        "The residual is OUT - VREF 400 ns after cal_done with the final code, less the check transfer's "
        "frozen noise: the offset that the column then carries in every frame (a noiseless transient "
        "reads the same on the transistors).", "",
        "| figure | all channels" + (" | unflagged channels" if s_ok else "") + " |",
        "|---|---" + ("|---" if s_ok else "") + "|"]
    rows = [("channels", "n", "{:,}"), ("mean of \\|residual\\| (mV)", "mean", "{:.3f}"),
            ("sigma of \\|residual\\| (mV)", "sigma", "{:.3f}"), ("99.9 % point (mV)", "p999", "{:.3f}"),
            ("worst (mV)", "worst", "{:.3f}"), ("beyond 4 mV", "beyond", "{:d}")]
    for label, key, f in rows:
        out.append(f"| {label} | {f.format(s[key])}" + (f" | {f.format(s_ok[key])}" if s_ok else "") + " |")
    k = s["worst_index"]
    out += ["", f"- Worst channel: {k} (code {d['code'][k]}, signed {d['residual_mv'][k]:+.3f} mV, sat {d['sat'][k]}, "
            f"err {d['err'][k]}).",
            f"- cal_sat: {int(np.sum(d['sat']))} channels; cal_err: {int(np.sum(d['err']))} channels "
            f"(a flag asks for another calibration; flagged channels stay in the figures of all channels).",
            f"- Pre-trim offset of the model's channels: mean {np.mean(d['pretrim_mv']):.3f} mV, sigma "
            f"{np.std(d['pretrim_mv'], ddof=1):.3f} mV; codes {int(np.min(d['code']))}..{int(np.max(d['code']))}."]
    if seeds is not None:
        sm = magnitude_stats(seeds)
        out.append(f"- Transistors (`cal.tt`, {N_SEEDS} mismatch seeds, values.csv): |residual| mean {sm['mean']:.3f} mV, "
                   f"sigma {sm['sigma']:.3f} mV, worst {sm['worst']:.3f} mV (seed {sm['worst_index'] + 1}); pre-trim "
                   f"offset mean {np.mean(pre_seeds):.3f} mV, sigma {np.std(pre_seeds, ddof=1):.3f} mV. "
                   "The model's fraction of channels at or above the transistors' worst: "
                   f"{np.mean(np.abs(d['residual_mv']) >= sm['worst']) * 100:.2f} %. The model's pre-trim mean "
                   f"lies {np.mean(d['pretrim_mv']) - np.mean(pre_seeds):+.2f} mV from the transistors'; with a "
                   "spread below one trim step, where that mean falls within a step shapes the residual's "
                   "distribution, so the two are compared as distributions, not seed by seed.")
    else:
        out.append(f"- Transistors (`cal.tt`): **{cal['state']}**: {records.short(cal['fault'])}")
    for row in cal["rows"]:
        if row["verdict"] in ("missed", "not measured"):
            failures.append(f"cal.tt: row {row['name']} {row['status']}: {records.short(row['text'])}")
    if s["beyond"]:
        failures.append(f"residual.tt: {s['beyond']} of {n:,} model channels beyond {OFFSET_LIMIT_MV:g} mV "
                        f"(worst {s['worst']:.3f} mV, channel {k})")
    plots.append((write_histogram, (png, d["residual_mv"], seeds,
                  f"Model at tt, {n:,} channels (residual.tt); transistors: cal.tt, {N_SEEDS} seeds")))
    out += ["", f"![residual histogram](img/{os.path.basename(png)})", "",
            f"doc/img/{os.path.basename(png)}: |residual| of the model's channels in 0.05 mV bins, the "
            "transistor seeds' values marked beneath (triangles); from this record's runs (model: Icarus "
            "on the model bench's parameters; transistors: the cal bench with the core extracted)."]
    return out


def early_section(sruns, iruns, failures, times):
    out = ["", "## 3. Calibration against early resets", "",
           f"The model (`early.C`, benches/model/model_early.sv): rst_n released {EARLY_FROM_US:g} to "
           f"{EARLY_TO_US:g} us after the supplies start, in {EARLY_STEP_US:g} us steps (at T + "
           f"{1e3 * EARLY_PHASE_US:.0f} ns, the fixture's phase between clock edges), with the model's pixel "
           "climb (PIX_RISE_*, PIX_SLEW_V_PER_S, PIX_TAIL_V from the corner's model bench), the detector lit at "
           "4 nA until 6.2 us after the release, and one dark frame; as benches/early.sp. A release is "
           "flagged (cal_sat or cal_err), right (unflagged, dark frame within 4 mV of VREF) or wrong "
           "(unflagged and beyond 4 mV).", "",
           "| corner | releases | flagged | right, unflagged | wrong, unflagged | last flagged release (us) "
           "| right from (us) |", "|---|---|---|---|---|---|---|"]
    detail = []
    for c in CORNERS:
        m, mt, tr = iruns[f"early.{c}"], iruns[f"early_tr.{c}"], sruns[f"early.{c}"]
        times.append((f"early at {c}, the row's releases", tr, mt))
        if m["state"] != "ended":
            out.append(f"| {c} | **{m['state']}** | | | | | |")
        else:
            rel = m["data"]
            counts = {k: sum(1 for x in rel if x["class"] == k) for k in ("flagged", "right", "wrong")}
            flagged_t = [x["trel_ns"] for x in rel if x["class"] == "flagged"]
            right_from = None
            for x in reversed(rel):
                if x["class"] != "right":
                    break
                right_from = x["trel_ns"]
            out.append(f"| {c} | {len(rel)} | {counts['flagged']} | {counts['right']} | {counts['wrong']} | "
                       f"{trel_words(max(flagged_t)) if flagged_t else 'none'} | "
                       f"{trel_words(right_from) if right_from is not None else 'never'} |")
            for x in rel:
                if x["class"] == "wrong":
                    failures.append(f"early.{c}: rst_n at {trel_words(x['trel_ns'])} us ended unflagged with the "
                                    f"dark frame {x['dark_mv']:+.2f} mV off (code {x['code']})")
        # the transistors' releases, side by side
        rows = []
        tr_ok = tr["state"] == "ended"
        for x in (mt["data"] if mt["state"] == "ended" else []):
            where = f"{c} trel={x['trel_ns'] / 1e3:.2f}u"
            same = "-"
            if tr_ok:
                if where not in tr["summaries"]:
                    raise RecordError(f"early.{c}: no figures at {where!r} (printed at: {', '.join(tr['summaries'])})")
                t_flag = figure(tr, where, "cal_flagged")
                t_dark = figure(tr, where, "dark_offset_signed_mv")
                t_cls = classify_release(int(figure(tr, where, "cal_sat")), int(figure(tr, where, "cal_err")), t_dark)
                if bool(t_flag) != (t_cls == "flagged"):
                    raise RecordError(f"early.{c}: cal_flagged {t_flag} at {where} disagrees with cal_sat and cal_err")
                tw = f"{t_cls}, {t_dark:+.2f} mV"
                same = "yes" if t_cls == x["class"] else "**no**"
            else:
                tw = f"**{tr['state']}**"
            rows.append(f"| {trel_words(x['trel_ns'])} | {tw} | {x['class']}, {x['dark_mv']:+.2f} mV, code "
                        f"{x['code']} (sat {x['sat']}, err {x['err']}) | {same} |")
        if rows:
            detail += ["", f"At {c}: the transistors' releases (`early.{c}`) and the model at the same releases "
                       f"(`early_tr.{c}`); each as class, then the dark frame's OUT - VREF.", "",
                       "| rst_n at (us) | transistors | model | same class |", "|---|---|---|---|"] + rows
        elif mt["state"] != "ended":
            detail += ["", f"At {c}: the model at the transistors' releases **{mt['state']}**: {records.short(mt['fault'])}"]
        for row in tr["rows"]:
            if row["verdict"] in ("missed", "not measured"):
                failures.append(f"early.{c}: row {row['name']} {row['status']}: {records.short(row['text'])}")
    out += detail
    # every release of the sweep: its flags and its dark frame at each corner
    sweeps = {c: {round(x["trel_ns"], 3): x for x in iruns[f"early.{c}"]["data"]}
              for c in CORNERS if iruns[f"early.{c}"]["state"] == "ended"}
    if sweeps:
        out += ["", "Each release of the sweep (`early.C`): the flags that rose (sat, err) and the dark frame's "
                "OUT - VREF in mV; **wrong** marks an unflagged release beyond 4 mV.", "",
                "| rst_n at (us) | " + " | ".join(sweeps) + " |", "|---" * (len(sweeps) + 1) + "|"]
        for t in sorted({t for sw in sweeps.values() for t in sw}):
            cells = []
            for c, sw in sweeps.items():
                x = sw.get(t)
                if x is None:
                    cells.append("-")
                    continue
                flags = "+".join(k for k in ("sat", "err") if x[k])
                cells.append((f"{flags}, " if flags else "") + f"{x['dark_mv']:+.2f}"
                             + (" **wrong**" if x["class"] == "wrong" else ""))
            out.append(f"| {trel_words(t)} | " + " | ".join(cells) + " |")
    # the same, compactly: one line per corner, in runs of one class
    out += ["", "Each release of the sweep, as runs of one class (us):", ""]
    for c in CORNERS:
        m = iruns[f"early.{c}"]
        if m["state"] != "ended":
            continue
        spans, cur = [], None
        for x in m["data"]:
            if cur and cur[0] == x["class"]:
                cur[2] = x["trel_ns"]
            else:
                cur = [x["class"], x["trel_ns"], x["trel_ns"]]
                spans.append(cur)
        out.append(f"- {c}: " + "; ".join(f"{k} {trel_words(a)}" + (f"..{trel_words(b)}" if b != a else "")
                                         for k, a, b in spans) + ".")
    return out


# --- command line ---------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "runs":
        folder = argv[1].rstrip("/")
        try:
            bad = run_all(folder)
        except (RecordError, OSError, UnicodeDecodeError) as exc:
            print(f"model-records runs: {exc}", file=sys.stderr)
            return 1
        if bad:
            print(f"model-records runs: {len(bad)} Icarus runs failed or could not run: {', '.join(bad)} "
                  "(the record shows them)")
        return 0
    if len(argv) == 4 and argv[0] == "write":
        folder, md, png = argv[1].rstrip("/"), argv[2], argv[3]
        try:
            text, failures, plots = model_records_md(folder, png)
            for draw, args in plots:
                draw(*args)
        except (RecordError, OSError, UnicodeDecodeError, ValueError, KeyError) as exc:
            print(f"model-records write: {exc}", file=sys.stderr)
            return 1
        with open(md, "w") as fh:
            fh.write(text)
        print(f"model-records write: {md} and {png} written from {folder}; {len(failures)} failures recorded")
        return 0
    print("usage: python3 -m arclume.model_records runs FOLDER\n"
          "       python3 -m arclume.model_records write FOLDER OUT.md OUT.png", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
