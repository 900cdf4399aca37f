"""Reading a sign-off run for the generated tables of the docs (datasheet, wire load, crossings).

A run folder is what `signoff run` or `signoff sim` leaves as spec/ (or the folder given): values.csv
(row, where, value, unit, netlist: every point of every row) and table.md (signoff's own verdict on
each row: worst figure, where, and status). Rows and their limits come from the configuration
(signoff/pll.toml with the limits file it includes). These scripts only read and tabulate: the
verdict on a row is the one that signoff wrote in table.md, never recomputed here.
"""
import csv
import os
import sys
import tomllib

CONFIG = "signoff/pll.toml"


class RunError(Exception):
    """A run folder or file that cannot be read."""


def where(path):
    """A run folder as a generated document names it: its path relative to the project (the scripts
    run from the project's root) when it lies inside it, else nothing: a folder of this machine
    outside the project means nothing to a reader of a committed file (the label names the run)."""
    rel = os.path.relpath(os.path.abspath(path))
    return "" if rel == ".." or rel.startswith(".." + os.sep) else rel


def config_rows(config=CONFIG):
    """The [[spec]] rows of the configuration and its includes, in order: dicts with name, figure,
    bench (the figure's prefix), about, unit, min, max, corners, at, stretch."""
    rows, benches = [], []
    seen = set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        with open(path, "rb") as fh:
            doc = tomllib.load(fh)
        inc = doc.get("include", [])
        for p in [inc] if isinstance(inc, str) else inc:
            load(p)
        for r in doc.get("spec", []):
            r = dict(r)
            r["bench"] = r["figure"].split(".", 1)[0]
            rows.append(r)
        benches.extend(doc.get("bench", []))

    load(config)
    return rows, benches


def transistor_benches(benches):
    """Benches that simulate circuits (a `cell` list); command benches with no_corners do not."""
    return [b["name"] for b in benches if b.get("cell") and not b.get("no_corners")]


def limit_text(r):
    parts = []
    if "min" in r:
        parts.append(f">= {r['min']:g}")
    if "max" in r:
        parts.append(f"<= {r['max']:g}")
    u = r.get("unit", "")
    return " ".join(parts) + (f" {u}" if u else "")


def read_values(folder):
    """values.csv of a run folder: {row: [(where, value or None, unit, netlist)]}."""
    path = os.path.join(folder, "values.csv")
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such file")
    out = {}
    with open(path, newline="") as fh:
        rd = csv.DictReader(fh)
        if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
            raise RunError(f"{path}: not a values.csv (row, where, value, ...)")
        for rec in rd:
            v = rec["value"].strip()
            try:
                val = float(v) if v else None
            except ValueError:
                raise RunError(f"{path}: row {rec['row']}: unreadable value {v!r}")
            out.setdefault(rec["row"], []).append((rec["where"], val, rec.get("unit", ""),
                                                   rec.get("netlist", "")))
    return out


def read_table(folder, rows):
    """table.md of a run folder, keyed by row name (matched on the row's `about`):
    {name: {"worst": str, "where": str, "least": str, "greatest": str, "status": str}}."""
    path = os.path.join(folder, "table.md")
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such file")
    by_about = {}
    for r in rows:
        by_about.setdefault(r.get("about", ""), []).append(r["name"])
    out = {}
    with open(path) as fh:
        lines = [ln.rstrip("\n") for ln in fh if ln.startswith("|")]
    if len(lines) < 2:
        raise RunError(f"{path}: no table")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    want = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if head != want:
        raise RunError(f"{path}: unexpected columns {head}")
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != len(want):
            raise RunError(f"{path}: unreadable line {ln[:60]}")
        rec = dict(zip(want, cells))
        for name in by_about.get(rec["Row"], []):
            out[name] = {"worst": rec["Worst"], "where": rec["Where"], "least": rec["Least"],
                         "greatest": rec["Greatest"], "status": rec["Status"], "unit": rec["Unit"]}
    return out


def num(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def movement(a, b):
    """b - a as text, with the change in % of a where a is not zero."""
    x, y = num(a), num(b)
    if x is None or y is None:
        return ""
    d = y - x
    pct = f" ({100 * d / abs(x):+.1f} %)" if x != 0 else ""
    return f"{d:+.4g}{pct}"


def read_status(folder, name):
    """The record that the make targets leave beside a bench's run folder: NAME.cmd (the command),
    NAME.rc (its exit status), NAME.time (CPU and wall). Missing parts read as None."""
    rec = {}
    for part in ("cmd", "rc", "time"):
        p = os.path.join(folder, f"{name}.{part}")
        text = open(p).read().strip() if os.path.isfile(p) else None
        # /usr/bin/time puts "Command exited with non-zero status N" before its own line
        rec[part] = text.splitlines()[-1] if text else text
    return rec


def last_lines(path, n=3):
    if not os.path.isfile(path):
        return ""
    with open(path, errors="replace") as fh:
        lines = [ln.strip() for ln in fh if ln.strip()]
    return " / ".join(lines[-n:])


def write_record(path, lines, failed, tool, what):
    """Writes a generated record and, when something failed or did not run, says so on stderr and
    exits 1 (the record is written either way, with the failures in it)."""
    with open(path, "w") as fh:
        fh.write("\n".join(lines))
    if failed:
        print(f"{tool}: {path} written; {what}: {' '.join(failed)}", file=sys.stderr)
        sys.exit(1)
