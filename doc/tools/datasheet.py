#!/usr/bin/python3
"""The generated tables of doc/datasheet.md, from one sign-off run.

    /usr/bin/python3 doc/tools/datasheet.py --run RUN [--label TEXT] --file doc/datasheet.md
    /usr/bin/python3 doc/tools/datasheet.py --run RUN [--label TEXT] --file README.md --blocks run,rows

The datasheet is written by hand except between the markers
    <!-- generated: NAME -->  ...  <!-- end: NAME -->
whose content this script replaces (NAME: run, rows, power, jitter, area; --blocks names the ones
that FILE holds, all five unless given: the README holds run and rows). Sources:
  run     the run's label (TEXT, else the folder and the date of its values.csv)
  rows    every [[spec]] row of the configuration: limit, each corner's least..greatest over its
          points (values.csv), signoff's worst, where and status (table.md), the kind of figure,
          and the worst at the doubled wire load (doc/wire-load.md, when it exists)
  power   the power and current figures that the benches print (RUN/BENCH/<point>/command.log)
  jitter  the model's random-jitter estimate by source at each corner, at the N of the largest
          total (RUN/model/<corner>/pllmodel.out, its "rj ... (estimate: ...)" notes)
  area    doc/tools/area.py's count of spice/
A source that is missing leaves its table saying so, and the script exits 1 after writing.
"""
import argparse
import datetime
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import area  # noqa: E402
import runs  # noqa: E402

CORNERS = ("tt", "ss", "ff")
KIND = {
    "model": "model (fitted on the schematics at the corner)",
    "logic": "logic bench (model fits of tt, ss, ff)",
    "flow": "logic flow",
}
FRAC_KIND = ("model (fitted at the corner), fractional mode: the Verilated logic's modulator, the worst of "
             "the set of N.F and of two stated tap patterns at the 3 ps spacing limit (taps not measured)")
SETTLE_KIND = "schematic, loop settling run (split)"
SETTLE_MODEL_KIND = ("model against the split settling run (its ring and divider the model's fit: pump, filter and "
                     "PFD compared)")
LOOP_KIND = {
    "lock_err_ps": SETTLE_KIND,
    "offset_ps": SETTLE_KIND,
    "model_err_pct": SETTLE_MODEL_KIND,
    "offset_model_err_ps": SETTLE_MODEL_KIND,
    "cycles_model_err_pct": "model against the ten all-transistor cycles",
    "trim_clipped": "schematic, loop fit",
}
RAMP_KIND = "schematic, bench bias (a 1 us supply ramp with en_bias high)"
FIG_KIND = {  # figures whose run has a condition that the row's name does not say
    "bias.start_ns": RAMP_KIND,
    "bias.ok_early": RAMP_KIND,
}
POWER = [  # (bench, figure, what)
    ("loop", "power_mw", "every analog block, closed loop at 4.75 GHz, N = 19 (mW)"),
    ("ring", "ring_power_mw", "vco alone, band nearest 4.75 GHz, VM (mW)"),
    ("ring", "phbuf_power_uw", "one lane phase buffer with its four sampler loads, same point (uW)"),
    ("div", "power_uw", "divider, N = 19 at 6.0 GHz input (uW)"),
    ("presc", "power_uw", "presc45 alone at 4.8 GHz, divide by 4 (uW)"),
    ("bias", "ibias_ua", "bias current into the vco (uA)"),
    ("bias", "iunit_ua", "unit current into the pump (uA)"),
    ("cp", "icp_ua_code40", "pump current at code 40, VM (uA)"),
]
FIG = re.compile(r"^\s*(?:FIG\s+|figure\s+)?([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
RJ = re.compile(r"note: N (\d+) .* rj ([0-9.]+) ps \(estimate: ([^)]*)\)")


class Missing(Exception):
    pass


def point_dirs(run, bench, corner):
    d = os.path.join(run, bench)
    if not os.path.isdir(d):
        return []
    return sorted(os.path.join(d, x) for x in os.listdir(d)
                  if x == corner or x.startswith(corner + "_"))


def figures(path):
    out = {}
    if os.path.isfile(path):
        for ln in open(path, errors="replace"):
            m = FIG.match(ln)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def span(vals):
    if not vals:
        return ""
    lo, hi = min(vals), max(vals)
    return f"{lo:.4g}" if lo == hi else f"{lo:.4g} .. {hi:.4g}"


def wire_worst():
    """{row: '0.3 fF worst (movement)'} from doc/wire-load.md, if it exists."""
    path = "doc/wire-load.md"
    out = {}
    if not os.path.isfile(path):
        return out, False
    for ln in open(path):
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if len(c) == 8 and c[0] not in ("row", "---"):
            out[c[0]] = f"{c[5]}{'; ' + c[7] if c[7] else ''}"
    return out, True


def kind_of(r):
    if r["figure"] in FIG_KIND:
        return FIG_KIND[r["figure"]]
    b, fig = r["figure"].split(".", 1)
    if b == "model" and fig.startswith("frac_"):
        return FRAC_KIND
    if b == "loop":
        return LOOP_KIND.get(fig, "schematic, loop cycles (all transistors)")
    return KIND.get(b, f"schematic, bench {b}")


def rows_table(run, rows, transistor):
    vals = runs.read_values(run)
    table = runs.read_table(run, rows)
    wire, have_wire = wire_worst()
    out = ["| row | figure | limit | tt | ss | ff | worst (where) | status | kind | worst at cw 0.3 fF; movement |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        n = r["name"]
        pts = vals.get(n, [])
        per = []
        for c in CORNERS:
            v = [x[1] for x in pts if x[0].split()[0] == c and x[1] is not None]
            per.append(span(v))
        t = table.get(n)
        worst = f"{t['worst']} ({t['where']})" if t and t["worst"] else ""
        status = t["status"] if t else "not in the run"
        st = " (stretch)" if r.get("stretch") else ""
        if r["bench"] not in transistor:
            w = "(no transistors)"
        else:
            w = wire.get(n, "not run" if have_wire else "")
        out.append(f"| {n}{st} | {r['figure']} | {runs.limit_text(r)} | {' | '.join(per)} | {worst} | "
                   f"{status} | {kind_of(r)} | {w} |")
    if not have_wire:
        out.append("")
        out.append("The doubled wire load has not been run yet (`make wire2`): its column is empty.")
    return out


def power_table(run):
    out = ["| figure | what | tt | ss | ff |", "|---|---|---|---|---|"]
    missing = []
    for bench, fig, what in POWER:
        per = []
        for c in CORNERS:
            v = [f[fig] for d in point_dirs(run, bench, c)
                 for f in [figures(os.path.join(d, "command.log"))] if fig in f]
            per.append(span(v) or "not measured")
            if not v:
                missing.append(f"{bench}.{fig} at {c}")
        out.append(f"| {bench}.{fig} | {what} | {' | '.join(per)} |")
    return out, missing


def jitter_table(run):
    out = ["| corner | N (largest total) | total rj (ps) | by source (ps, RSS to the total) |",
           "|---|---|---|---|"]
    missing = []
    for c in CORNERS:
        p = os.path.join(run, "model", c, "pllmodel.out")
        best = None
        if os.path.isfile(p):
            for ln in open(p, errors="replace"):
                m = RJ.search(ln)
                if m and (best is None or float(m.group(2)) > float(best.group(2))):
                    best = m
        if best is None:
            missing.append(c)
            out.append(f"| {c} | | not measured ({p}) | |")
            continue
        srcs = ", ".join(" ".join(x.split()) for x in re.findall(r"[a-zA-Z]+ [0-9.]+", best.group(3)))
        out.append(f"| {c} | {best.group(1)} | {best.group(2)} | {srcs} |")
    return out, missing


def replace_block(text, name, lines):
    a, b = f"<!-- generated: {name} -->", f"<!-- end: {name} -->"
    i, j = text.find(a), text.find(b)
    if i < 0 or j < i:
        raise Missing(f"markers of '{name}' not found in the file")
    return text[:i + len(a)] + "\n" + "\n".join(lines) + "\n" + text[j:]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", required=True)
    ap.add_argument("--label", default="")
    ap.add_argument("--file", required=True)
    ap.add_argument("--blocks", default="run,rows,power,jitter,area")
    a = ap.parse_args()
    blocks = a.blocks.split(",")
    unknown = [b for b in blocks if b not in ("run", "rows", "power", "jitter", "area")]
    if unknown or not blocks:
        sys.exit(f"datasheet: --blocks: unknown block(s) {', '.join(unknown) or '(none)'}")
    rows, benches = runs.config_rows()
    transistor = set(runs.transistor_benches(benches))
    vc = os.path.join(a.run, "values.csv")
    if not os.path.isfile(vc):
        sys.exit(f"datasheet: {vc}: no such file (give a run folder with RUN=)")
    d = datetime.datetime.fromtimestamp(os.path.getmtime(vc), datetime.timezone.utc)
    label = a.label or f"the run of {d:%Y-%m-%d %H:%M} UTC"
    shown = runs.where(a.run)
    problems = []
    text = open(a.file).read()
    try:
        if "run" in blocks:
            text = replace_block(text, "run", [f"Figures of: {label}" + (f" (`{shown}`)." if shown else ".")])
        if "rows" in blocks:
            text = replace_block(text, "rows", rows_table(a.run, rows, transistor))
        if "power" in blocks:
            pw, miss = power_table(a.run)
            problems += [f"power: {m}" for m in miss]
            text = replace_block(text, "power", pw)
        if "jitter" in blocks:
            jt, miss = jitter_table(a.run)
            problems += [f"jitter: {m}" for m in miss]
            text = replace_block(text, "jitter", jt)
        if "area" in blocks:
            text = replace_block(text, "area", area.table())
    except (Missing, runs.RunError, KeyError, ValueError) as e:
        sys.exit(f"datasheet: {e}")
    with open(a.file, "w") as fh:
        fh.write(text)
    if problems:
        print("datasheet: written, with figures missing: " + "; ".join(problems), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
