"""Tables of the records too long for CI, from what their runs left (benches/records.mk).

    python3 -m arclume.records crossings build/records/crossings doc/crossings.md
    python3 -m arclume.records mismatch  build/records/mismatch  doc/mismatch.md

A record's folder, as `make crossings` or `make mismatch` leaves it:
    stamp.txt        the run: 'started', 'finished', 'commit', 'changed FILE', 'gds CELL SHA1',
                     'logic NAME SHA1', 'absent BENCH WHY', 'unlisted CELL'
    runs.txt         one line a run: NAME CONFIG, NAME being BENCH.CORNER
    config/*.toml    the configurations as they were run (the crossings' corners)
    NAME.log         what `signoff sim` printed
    NAME.status      'command ...', 'exit N', 'user_s', 'sys_s', 'wall_s'; absent if the run never ended
    run/NAME/spec/   signoff's tables of that run: table.md (a line a row) and values.csv (a line a value)

signoff judges every row: the verdicts here are its verdicts as printed, and this module works out
none of its own. It adds the mean and sigma of a row's seeds (numpy, from values.csv), and the
largest magnitude as the worst of a row that has no limit.

A run that failed or crashed is shown as such. A file that is there but does not read as signoff
and the targets write it (garbled) is an error, and then no table is written.
"""

import csv
import os
import re
import sys
import tomllib

import numpy as np


class RecordError(Exception):
    """A record's file is garbled, or disagrees with another file of the same run."""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan"
# One figure as `signoff sim` prints it: name=value, name=least..greatest(sigma s), or name=none.
FIGURE = re.compile(rf"([\w.+-]+)=(none|(?:{NUMBER})(?:\.\.(?:{NUMBER})(?:\(sigma (?:{NUMBER})\))?)?)")
ROW = re.compile(r"row ([\w.+-]+), ([^:]+): (.*)")
# A row's text: worst value, unit, (limits) at where[; N values from A to B[, K outside]].
ROW_TEXT = re.compile(rf"({NUMBER})(?: (.*?))? \(([^()]*)\) at (.+?)"
                      rf"(?:; (\d+) values from ({NUMBER}) to ({NUMBER})(?:, (\d+) outside)?)?")
NETLISTS = re.compile(r"Not a sign-off\. (.*?); runs in \S+")
VERDICTS = ("met", "missed", "measured", "not measured")

# The figures shown for each bench, beside the rows that its run judged; a bench not named here
# shows its first four figures.
MAIN = {
    "frame": ["signal_v", "weak_signal_mv", "dark_offset_mv", "idle_frame_error_mv", "cal_cycles"],
    "cal": ["cal_cycles", "pretrim_offset_mv", "residual_offset_mv"],
    "cosim": ["cal_cycles", "final_code", "cal_sat", "cal_err", "cmp_delay_max_ns"],
    "comparator": ["offset_mv", "hysteresis_mv", "decision_delay_ns", "cmp_delay_ns", "iavdd_ua"],
    "shifters": ["delay_rise_ns", "delay_fall_ns", "down_rise_ns", "down_fall_ns", "iavdd_static_na"],
    "trim": ["trim_step_mv", "trim_dnl_lsb", "trim_inl_lsb", "trim_half_lsb", "trim_return_uv"],
    "settle": ["settling_ns", "step_v", "out_final_v"],
    "pixel": ["reset_level_v", "cto_swing_v", "m2_headroom_v", "b_swing_v", "col_top_v"],
    "ota_loop": ["phase_margin_deg"],
    "ctia_loop": ["phase_margin_deg"],
    "cds_clamp_block": ["alpha", "b_settle_ns", "i_sink_ua"],
    "charge_amp_block": ["settling_ns", "gain", "step_v"],
    "trim_dac_block": ["trim_dnl_lsb", "trim_inl_lsb", "half_lsb", "step_fc"],
}


# --- Reading a run ------------------------------------------------------------------------------

def read_keyed(path):
    """'key rest' lines -> [(key, rest)]; a blank line is skipped, a line without a key is garbled."""
    pairs = []
    with open(path) as fh:
        for n, line in enumerate(fh, start=1):
            line = line.rstrip("\n")
            if not line.strip():
                continue
            m = re.fullmatch(r"([a-z_]+) ?(.*)", line)
            if not m:
                raise RecordError(f"{path}:{n}: not a 'key value' line: {line!r}")
            pairs.append((m[1], m[2]))
    return pairs


def read_status(path):
    """NAME.status -> {'command', 'exit', 'cpu_s', 'wall_s'}, or None if the run never ended."""
    if not os.path.exists(path):
        return None
    known = dict(read_keyed(path))
    if "exit" not in known or not re.fullmatch(r"-?\d+", known["exit"]):
        raise RecordError(f"{path}: no 'exit N' line")
    status = {"command": known.get("command", ""), "exit": int(known["exit"])}
    for key in ("user_s", "sys_s", "wall_s"):
        if key in known and not re.fullmatch(NUMBER, known[key]):
            raise RecordError(f"{path}: {key} is not a number: {known[key]!r}")
    # /usr/bin/time leaves no times where the run was killed before it could report.
    status["cpu_s"] = (float(known["user_s"]) + float(known["sys_s"])
                       if "user_s" in known and "sys_s" in known else None)
    status["wall_s"] = float(known["wall_s"]) if "wall_s" in known else None
    return status


def parse_figures(text):
    """'a=1, b=2..3(sigma 0.1)' -> {'a': '1', ...}, or None where the text is not a list of figures
    (a run's fault, as signoff prints it in their place)."""
    text = re.sub(r" and \d+ more$", "", text)
    figures = {}
    for part in text.split(", "):
        m = FIGURE.fullmatch(part)
        if not m:
            return None
        figures[m[1]] = m[2]
    return figures


def parse_row(line, where):
    """A printed row line -> its verdict; a line that starts as one and does not read is garbled."""
    m = ROW.fullmatch(line)
    name, status, text = m[1], m[2], m[3]
    plain = status.removesuffix(" on the schematic")
    if plain not in VERDICTS:
        raise RecordError(f"{where}: row {name}: unknown verdict {status!r}")
    row = {"name": name, "status": status, "verdict": plain, "text": text, "value": None,
           "unit": "", "limits": "", "where": "", "count": None, "least": None, "greatest": None}
    if plain == "not measured":
        return row
    t = ROW_TEXT.fullmatch(text)
    if not t:
        raise RecordError(f"{where}: row {name}: its text does not read: {text!r}")
    row.update(value=float(t[1]), unit=t[2] or "", limits=t[3], where=t[4],
               count=int(t[5]) if t[5] else 1,
               least=float(t[6]) if t[6] else float(t[1]),
               greatest=float(t[7]) if t[7] else float(t[1]))
    return row


def read_table_md(path):
    """signoff's spec/table.md -> [(limit, status)], a line a row in the order it printed them."""
    lines = [line for line in open(path).read().splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise RecordError(f"{path}: not signoff's row table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise RecordError(f"{path}: a line of {len(cells)} cells, not 8: {line!r}")
        rows.append((cells[1], cells[7]))
    return rows


def read_values(path):
    """signoff's spec/values.csv -> {row: [(where, value)]}."""
    found = {}
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise RecordError(f"{path}: not signoff's values table")
        for n, fields in enumerate(reader, start=2):
            if len(fields) != 5 or not re.fullmatch(NUMBER, fields[2]):
                raise RecordError(f"{path}:{n}: not 'row,where,value,unit,netlist': {fields!r}")
            found.setdefault(fields[0], []).append((fields[1], float(fields[2])))
    return found


def read_run(folder, name, config):
    """One run: what it printed, how it ended, and its rows' verdicts as signoff gave them. Its
    printed figures are kept under the point they were printed at: the corner ('tt'), with the
    bench's at-parameters ('tt trel=3.02u') and ' mismatch' where signoff adds them."""
    bench, _, corner = name.partition(".")
    run = {"name": name, "bench": bench, "corner": corner, "config": config, "state": "ended",
           "fault": "", "exit": None, "cpu_s": None, "wall_s": None, "summaries": {},
           "rows": [], "netlists": "", "values": {}, "command": ""}
    log_path = os.path.join(folder, name + ".log")
    status = read_status(os.path.join(folder, name + ".status"))
    if not os.path.exists(log_path):
        run.update(state="not run", fault="no log: the run was never started")
        return run
    if status is None:
        run.update(state="stopped", fault="no status: the run was stopped before it ended")
    else:
        run.update(exit=status["exit"], cpu_s=status["cpu_s"], wall_s=status["wall_s"],
                   command=status["command"])
    label = re.compile(rf"{re.escape(bench)} ([\w.+-]+(?: [\w.+-]+=[\w.+-]+)*)( mismatch)?: (.*)")
    lines = open(log_path, errors="replace").read().splitlines()
    for line in lines:
        if m := label.fullmatch(line):
            figures = parse_figures(m[3])
            key = m[1] + (m[2] or "")
            run["summaries"][key] = figures if figures is not None else {}
            if figures is None:
                run["fault"] = run["fault"] or m[3]
        elif ROW.fullmatch(line):
            run["rows"].append(parse_row(line, log_path))
        elif m := NETLISTS.fullmatch(line):
            run["netlists"] = m[1]
        elif line.startswith("SIGNOFF ERROR: "):
            run["fault"] = line.removeprefix("SIGNOFF ERROR: ")
        elif line.startswith("Traceback (most recent call last)"):
            run["fault"] = run["fault"] or "signoff stopped with a Python traceback (see the log)"
    run["cells"] = netlist_cells(os.path.join(folder, "run", name, "netlists"))
    if run["rows"]:
        spec = os.path.join(folder, "run", name, "spec")
        table = read_table_md(os.path.join(spec, "table.md"))
        if len(table) != len(run["rows"]):
            raise RecordError(f"{spec}/table.md: {len(table)} rows, the log printed {len(run['rows'])}")
        for row, (limit, verdict) in zip(run["rows"], table):
            row["limits"] = limit
            row["stretch"] = verdict.endswith("(stretch)")
        run["values"] = read_values(os.path.join(spec, "values.csv"))
        for row in run["rows"]:
            check_values(row, run["values"].get(row["name"], []), spec)
    if run["state"] == "stopped":
        return run
    if run["fault"] or status["exit"] not in (0, 1):
        run["state"] = "crashed"
        run["fault"] = run["fault"] or f"signoff ended with exit code {status['exit']} and no figures"
    elif not run["summaries"] or not run["netlists"]:
        raise RecordError(f"{log_path}: exit {status['exit']}, yet no figures or no closing line")
    return run


def netlist_cells(folder):
    """The cells that a run simulated, from the netlists signoff wrote for it: NAME.schematic.spice
    for a schematic, NAME.spice for a netlist extracted from the layout. None if it wrote none."""
    if not os.path.isdir(folder):
        return None
    names = sorted(f for f in os.listdir(folder) if f.endswith(".spice"))
    schematic = [f.removesuffix(".schematic.spice") for f in names if f.endswith(".schematic.spice")]
    extracted = [f.removesuffix(".spice") for f in names if not f.endswith(".schematic.spice")]
    return {"extracted": extracted, "schematic": schematic}


def check_values(row, values, where):
    """The values in values.csv must be the ones that the row line summed up."""
    if row["verdict"] == "not measured":
        return
    numbers = [value for _, value in values]
    if len(numbers) != row["count"]:
        raise RecordError(f"{where}/values.csv: {len(numbers)} values of row {row['name']}, "
                          f"the log says {row['count']}")
    for printed, found in ((row["least"], min(numbers)), (row["greatest"], max(numbers))):
        if not np.isclose(printed, found, rtol=1e-4, atol=0):
            raise RecordError(f"{where}/values.csv: row {row['name']} spans {min(numbers):.6g}.."
                              f"{max(numbers):.6g}, the log says {row['least']:.6g}..{row['greatest']:.6g}")


def read_record(folder):
    """The whole record: its stamp and every run that runs.txt names, in that order."""
    for need in ("stamp.txt", "runs.txt"):
        if not os.path.exists(os.path.join(folder, need)):
            raise RecordError(f"{folder}: no {need}: not a record folder")
    stamp = read_keyed(os.path.join(folder, "stamp.txt"))
    runs = []
    for n, line in enumerate(open(os.path.join(folder, "runs.txt")), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not re.fullmatch(r"\w+\.[\w+-]+", words[0]):
            raise RecordError(f"{folder}/runs.txt:{n}: not 'BENCH.CORNER CONFIG': {line.strip()!r}")
        runs.append(read_run(folder, *words))
    if not runs:
        raise RecordError(f"{folder}/runs.txt names no run")
    return stamp, runs


# --- Words for the tables -----------------------------------------------------------------------

def stamp_values(stamp, key):
    return [value for k, value in stamp if k == key]


def head(stamp, runs, command, folder):
    """The lines that open a generated table: how it was made, from which run, on which design."""
    first = stamp_values(stamp, "started")
    last = stamp_values(stamp, "finished")
    commit = stamp_values(stamp, "commit")
    changed = [value.split()[-1] for value in stamp_values(stamp, "changed")]
    design = sorted(path for path in changed if path.split("/")[0] in ("xschem", "spice", "rtl", "layout"))
    cpu = [run["cpu_s"] for run in runs if run["cpu_s"] is not None]
    lines = [
        f"Generated by `{command}`: benches/records.mk runs the benches in a copy of the tree taken "
        f"when it starts ({folder}/tree), then `python3 -m arclume.records` writes this file from "
        f"what the runs left in {folder}/ alone. Do not edit it by hand.",
        "",
        f"- Run: started {first[0] if first else 'unknown'}, finished {last[0] if last else 'not recorded'}; "
        f"commit {commit[0] if commit else 'unknown'}"
        + (f", with uncommitted changes to {len(changed)} files ({len(design)} of them design sources"
           + (": " + ", ".join(design) if design else "") + ")" if changed else ", no uncommitted change")
        + ".",
    ]
    gds = stamp_values(stamp, "gds")
    if gds:
        lines.append("- Drawn blocks' GDS as built for the run (sha1): "
                     + ", ".join(f"{v.split()[0]} {v.split()[1]}" for v in gds) + ".")
    logic = stamp_values(stamp, "logic")
    if logic:
        lines.append("- Logic for d_cosim (sha1): " + ", ".join(logic) + ".")
    lines.append(f"- {len(runs)} runs; CPU time {sum(cpu) / 60:.1f} min (user and system, every run"
                 f"{'' if len(cpu) == len(runs) else f', {len(runs) - len(cpu)} without a time'}).")
    return lines


def design_state(runs):
    """Which netlists each configuration ran, as signoff said it in each run."""
    said = {}
    for run in runs:
        if run.get("cells"):
            cells = run["cells"]
            text = "; ".join(f"{kind} {', '.join(cells[key])}" for key, kind in
                             (("extracted", "extracted layout of"), ("schematic", "schematic of")) if cells[key])
        elif run["netlists"]:
            text = ("extracted layout of its block" if run["netlists"] == "Extracted netlists"
                    else run["netlists"].replace("Schematic of", "schematic of"))
        else:
            continue
        said.setdefault((run["bench"], run["config"]), set()).add(text)
    return [f"- `{bench}` (`{config}`): {text}." for (bench, config), words in said.items()
            for text in sorted(words)]


def short(text, most=300):
    """A fault as printed, cut to a length that a table carries; the log keeps it whole."""
    text = str(text).strip()
    return text if len(text) <= most else text[:most].rstrip() + " [...]"


def cell(text):
    return str(text).replace("|", "\\|")


def verdict_words(row):
    if row["verdict"] == "not measured":
        return f"{row['name']}: not measured ({row['text']})"
    unit = f" {row['unit']}" if row["unit"] else ""
    stretch = ", stretch" if row.get("stretch") else ""
    return f"{row['name']}: **{row['status']}**{stretch}, {row['value']:.5g}{unit}"


# --- The crossings ------------------------------------------------------------------------------

def corner_table(folder):
    """The crossing corners as the run's configurations defined them (config/crossings.toml)."""
    path = os.path.join(folder, "config", "crossings.toml")
    if not os.path.exists(path):
        return ["(the run kept no copy of signoff/parts/crossings.toml)"]
    try:
        corners = tomllib.load(open(path, "rb")).get("corner", [])
    except tomllib.TOMLDecodeError as exc:
        raise RecordError(f"{path}: {exc}") from None
    lines = ["| corner | process | AVDD | temperature | resistors, MIM | DVDD |", "|---|---|---|---|---|---|"]
    for c in corners:
        dvdd = c.get("params", {}).get("dvdd", "")
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']} V | {c['temp']} C | "
                     f"{c.get('res', 'typical')}, {c.get('cap', 'typical')} | {dvdd} V |")
    return lines


def crossings_md(folder, command="make crossings"):
    stamp, runs = read_record(folder)
    out = ["# Crossings of the specification's ranges", ""]
    out += head(stamp, runs, command, folder)
    out += ["", "Design state, from the netlists that signoff wrote for each run:"] + design_state(runs)
    unlisted = stamp_values(stamp, "unlisted")
    if unlisted:
        out.append("- Drawn blocks with a configuration of their own but no crossings file, so not run: "
                   + ", ".join(unlisted) + ".")
    out += ["", "Each bench ran once at each corner, without mismatch (`signoff sim CONFIG BENCH --corner C "
            "--samples 0`); every row whose figure the bench prints was judged there by signoff. A stretch "
            "row gates nothing.", "", "## Corners", ""] + corner_table(folder)

    out += ["", "## What missed or stopped", ""]
    trouble = []
    for run in runs:
        where = f"`{run['bench']}` at {run['corner']}"
        if run["state"] != "ended":
            unjudged = [row["name"] for row in run["rows"]]
            trouble.append(f"- {where}: **{run['state']}**: {short(run['fault'])}"
                           + (f" Rows left unjudged: {', '.join(unjudged)}." if unjudged else ""))
            continue
        for row in run["rows"]:
            if row["verdict"] in ("missed", "not measured"):
                trouble.append(f"- {where}: row {row['name']} **{row['status']}**"
                               + (" (stretch)" if row.get("stretch") else "") + f": {short(row['text'])}")
    out += trouble or ["Every run ended with its figures, and no row was missed."]

    out += ["", "## Figures", ""]
    for bench in dict.fromkeys(run["bench"] for run in runs):
        mine = [run for run in runs if run["bench"] == bench]
        printed = next((next(iter(run["summaries"].values())) for run in mine if run["summaries"]
                        and next(iter(run["summaries"].values()))), {})
        names = [n for n in MAIN.get(bench, [])] or list(printed)[:4]
        out += [f"### {bench}", "", f"`{mine[0]['config']}`", ""]
        out.append("| corner | " + " | ".join(names) + " | rows |")
        out.append("|---" * (len(names) + 2) + "|")
        for run in mine:
            if run["state"] != "ended":
                cells = ["-"] * len(names) + [f"**{run['state']}**: {short(run['fault'])}"]
            else:
                figures = run["summaries"].get(run["corner"], {})
                cells = [figures.get(n, "missing") for n in names]
                cells.append("; ".join(verdict_words(row) for row in run["rows"]) or "no row")
            out.append(f"| {run['corner']} | " + " | ".join(cell(c) for c in cells) + " |")
        limits = {row["name"]: f"{row['limits']}{(' ' + row['unit']) if row['unit'] and row['limits'] != 'no limit' else ''}"
                  for run in mine for row in run["rows"] if row["limits"]}
        if limits:
            out += ["", "Rows' limits: " + "; ".join(f"{n} {t}" for n, t in limits.items()) + "."]
        out.append("")
    return "\n".join(out).rstrip() + "\n"


# --- The mismatch spreads -----------------------------------------------------------------------

# What a reader of the spread must know of a row's figure.
ITEM_NOTES = {
    "residual_offset": "the cal bench prints the offset's magnitude, so its mean is no signed mean; "
                       "the specification's limit holds at tt, and is shown here at other corners for reference",
    "pretrim_offset": "the cal bench prints the offset's magnitude (code 32, before the search)",
    "comparator_offset_seeds": "signed: the mean of the comparator's two crossings",
}


def sample_number(where):
    m = re.search(r"sample (\d+)$", where)
    return int(m[1]) if m else None


def spread(row, values):
    """Mean, sigma (n - 1), least, greatest and worst of a row's seeds. The worst is signoff's where
    the row has a limit, and otherwise the value of largest magnitude."""
    x = np.array([value for _, value in values], dtype=float)
    if row["limits"] and row["limits"] != "no limit":
        worst, where = row["value"], row["where"]
    else:
        k = int(np.argmax(np.abs(x)))
        worst, where = float(x[k]), values[k][0]
    return {"n": len(x), "mean": float(np.mean(x)), "sigma": float(np.std(x, ddof=1)) if len(x) > 1 else 0.0,
            "least": float(np.min(x)), "greatest": float(np.max(x)), "worst": worst, "where": where}


def mismatch_md(folder, command="make mismatch"):
    stamp, runs = read_record(folder)
    out = ["# Mismatch records", ""]
    out += head(stamp, runs, command, folder)
    out += ["", "Design state, from the netlists that signoff wrote for each run:"] + design_state(runs)
    out += ["", "Seeds are signoff's fixed mismatch seeds 1 to N of each run. Sigma is the sample standard "
            "deviation (n - 1). Worst is signoff's where the row has a limit; where it has none, the seed "
            "of largest magnitude. A limit is the specification's where its row applies and otherwise "
            "the block's own budget, on a stretch row that gates nothing.", ""]
    out += ["| item | run | seeds | mean | sigma | least | greatest | worst (seed) | limit | verdict |",
            "|---" * 10 + "|"]
    per_seed, notes = {}, []
    for run in runs:
        where = f"`{run['bench']}` at {run['corner']}"
        if run["state"] != "ended":
            out.append(f"| {run['bench']} | {where} | | | | | | | | **{run['state']}**: {cell(short(run['fault']))} |")
            continue
        sampled = [row for row in run["rows"] if row["count"] is None or row["count"] > 1]
        for row in sampled:
            unit = f" {row['unit']}" if row["unit"] else ""
            if row["verdict"] == "not measured":
                out.append(f"| {row['name']} | {where} | | | | | | | {cell(row['limits'])} | "
                           f"**not measured**: {cell(row['text'])} |")
                continue
            values = sorted(run["values"][row["name"]], key=lambda p: sample_number(p[0]) or 0)
            s = spread(row, values)
            limit = row["limits"] + (unit if row["limits"] != "no limit" else "")
            out.append(f"| {row['name']} | {where} | {s['n']} | {s['mean']:.5g}{unit} | {s['sigma']:.3g}{unit} | "
                       f"{s['least']:.5g} | {s['greatest']:.5g} | {s['worst']:.5g} ({sample_number(s['where'])}) | "
                       f"{cell(limit)} | {row['status']}{' (stretch)' if row.get('stretch') else ''} |")
            per_seed[f"{row['name']} {run['corner']}"] = {sample_number(w): v for w, v in values}
        nominal = [row for row in run["rows"] if row not in sampled]
        for row in nominal:
            notes.append(f"- {where}, nominal (no seed): {verdict_words(row)} ({row['limits']}).")
    for value in stamp_values(stamp, "absent"):
        bench, _, why = value.partition(" ")
        out.append(f"| {bench} | not run | | | | | | | | {cell(why)} |")
    named = dict.fromkeys(row["name"] for run in runs for row in run["rows"] if row["name"] in ITEM_NOTES)
    if named:
        out += [""] + [f"- {name}: {ITEM_NOTES[name]}." for name in named]
    if notes:
        out += ["", "Rows without seeds that the same runs judged:"] + notes
    if per_seed:
        seeds = sorted({n for values in per_seed.values() for n in values if n is not None})
        out += ["", "## Each seed", "", "| seed | " + " | ".join(per_seed) + " |", "|---" * (len(per_seed) + 1) + "|"]
        for n in seeds:
            out.append(f"| {n} | " + " | ".join(f"{v[n]:.5g}" if n in v else "-" for v in per_seed.values()) + " |")
    return "\n".join(out).rstrip() + "\n"


LONG_FRAME_FIGURES = (("dark100_offset_mv", "dark frame at tint 100 (10 us), OUT - VREF", "mV"),
                      ("dark10000_offset_mv", "dark frame at tint 10000 (1 ms), OUT - VREF", "mV"),
                      ("dark_1ms_mv", "dark signal of the 1 ms exposure (the two frames' difference)", "mV"),
                      ("exposure_us", "the long frame's clamp-to-S3 interval", "us"),
                      ("cal_flagged", "calibration flags (cal_err or cal_sat)", ""))


def long_frame_md(folder, command="make long-frame"):
    """The whole 1 ms frame's record: each run's printed figures, or what stopped it."""
    stamp, runs = read_record(folder)
    out = ["# A whole 1 ms frame", ""]
    out += head(stamp, runs, command, folder)
    out += ["", "Design state, from the netlists that signoff wrote for each run:"] + design_state(runs)
    out += ["", "The whole channel with its logic (benches/long_frame.sp): calibration, a dark frame at tint "
            "100, then a dark frame at tint 10000; the photodiode dark, so that what the long exposure adds "
            "is the readout's own leakage. The row dark_signal_1ms holds the same figure in CI from a "
            "leakage rate (benches/dark_leak.sp).", ""]
    for run in runs:
        where = f"`{run['bench']}` at {run['corner']}"
        if run["state"] != "ended":
            out.append(f"- {where}: **{run['state']}**: {short(run['fault'])}")
            continue
        wall = f", {run['wall_s'] / 60:.0f} min of wall time" if run["wall_s"] else ""
        out += [f"{where} (exit {run['exit']}{wall}):", "", "| figure | value |", "|---|---|"]
        for key, figs in run["summaries"].items():
            for name, words, unit in LONG_FRAME_FIGURES:
                if name not in figs:
                    raise RecordError(f"{folder}: {run['name']} printed no {name}")
                try:
                    value = float(figs[name])
                except ValueError:
                    raise RecordError(f"{folder}: {run['name']} printed {name} = {figs[name]!r}, not one number") from None
                out.append(f"| {words} | {value:.4g} {unit} |")
    return "\n".join(out).rstrip() + "\n"


WRITERS = {"crossings": crossings_md, "mismatch": mismatch_md, "long_frame": long_frame_md}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in WRITERS:
        print("usage: python3 -m arclume.records {crossings|mismatch|long_frame} RECORD_FOLDER OUT.md", file=sys.stderr)
        return 2
    what, folder, path = argv
    try:
        text = WRITERS[what](folder.rstrip("/"))
    except (RecordError, OSError, UnicodeDecodeError) as exc:
        print(f"records {what}: {exc}", file=sys.stderr)
        return 1
    with open(path, "w") as fh:
        fh.write(text)
    print(f"records {what}: {path} written from {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
