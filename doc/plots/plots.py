#!/usr/bin/python3
"""Plots of one sign-off run: the ring's tuning curves, the loop's lock transient, the phase noise
by source and the phase-spacing histogram, as small PNGs in doc/plots/.

    /usr/bin/python3 doc/plots/plots.py [--run RUN] [--label TEXT] [--out DIR] [--pllmodel BIN]
                                         [PLOT ...]

RUN is a folder that `signoff run` writes (default build/signoff/pll/spec): each bench at each
corner is RUN/BENCH/<corner> or RUN/BENCH/<corner>_temp_<T>. PLOT is any of tuning, lock, noise,
phases, fracspur (default: all). Each figure carries, in its title, the run it came from (TEXT, else the
folder and the date of its values.csv) and whether it is schematic (ngspice on the transistor
netlists) or model (the loop model, build/bin/pllmodel).

Sources:
  tuning   RUN/model/<c>/model_params.txt: ring.vctrl and ring.f.t<T>.b<B> at the corner's own
           temperature (key `temp`): the model bench's ring runs on the schematic (tt, ss, ff).
  lock     RUN/loop/<c>/replay/replay_step.txt (theta_tran(k), the schematic settling run) and
           RUN/loop/<c>/replay/replay.out ("theta K PS", the model's replay of the same step).
  noise    the table that `pllmodel noise RUN/model/<c>/model_params.txt` prints: '#' lines (the
           N, band and rj of the table), one of them the header "# f_hz <source> ... total", then
           rows of numbers in dBc/Hz: the model's estimate.
  phases   RUN/phases/<c>/phases_seeds.txt: columns seed, k, spacing error (ps), '#' comments;
           the phases bench's 30 seeds on the schematic.
  fracspur RUN/model/<c>/pllmodel_frac.out: the per-case notes of `pllmodel frac` (the largest
           tone at each N.F of the set, taps ideal with a matched pump and with each tap pattern
           with the fitted pump): the model.

A plot whose inputs are missing or unreadable is not drawn: the script says why on stderr, draws
the others, and exits 1. It never draws a plot from made-up or default data.
"""
import argparse
import datetime
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff")
FIGSIZE = (8, 5)            # inches at DPI 100: 800 x 500 px
DPI = 100
F_LOW, F_HIGH = 3.5, 4.75   # GHz: the specification's range ends
VL, VH = 0.30, 0.70         # x VDD: the vctrl window (architecture, Loop budget: ladder taps)
V_OUTER = (0.25, 0.75)      # x VDD: the outer marks of the tuning plots
SPACING_LIMIT_PS = 3.0      # phase_spacing row: adjacent-phase error at most 3 ps
SPUR_LIMIT_DBC = -50.0      # frac_spur row: largest fractional tone
TONE_FLOOR_DBC = -80.0      # the spur scan's lower edge


class PlotError(Exception):
    """A plot that cannot be drawn from the run's files."""


def read_keyvals(path):
    """key = value lines of a file, '#' comments skipped; values kept as strings."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    out = {}
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            if "=" not in s:
                raise PlotError(f"{path}:{n}: not a key = value line: {s[:60]}")
            k, v = s.split("=", 1)
            out[k.strip()] = v.strip()
    return out


def floats(path, key, text):
    try:
        return [float(x) for x in text.split()]
    except ValueError:
        raise PlotError(f"{path}: key {key} is not a list of numbers")


def need(path, kv, key):
    if key not in kv:
        raise PlotError(f"{path}: key {key} is missing")
    return kv[key]


def save(fig, out_dir, name):
    path = os.path.join(out_dir, name)
    fig.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(fig)
    return path


# ---------------------------------------------------------------------------------------------
def plot_tuning(run, label, out_dir, **_):
    """One figure per corner: f(vctrl) of the 16 bands at the corner's own temperature."""
    made = []
    for c in CORNERS:
        path = os.path.join(run, "model", c, "model_params.txt")
        kv = read_keyvals(path)
        vdd = float(need(path, kv, "vdd"))
        temp = float(need(path, kv, "temp"))
        t = int(round(temp))
        vc = floats(path, "ring.vctrl", need(path, kv, "ring.vctrl"))
        fig, ax = plt.subplots(figsize=FIGSIZE)
        cmap = plt.get_cmap("viridis")
        for b in range(16):
            key = f"ring.f.t{t}.b{b}"
            f = floats(path, key, need(path, kv, key))
            if len(f) != len(vc):
                raise PlotError(f"{path}: {key} has {len(f)} points, ring.vctrl {len(vc)}")
            ax.plot([v / vdd for v in vc], [x / 1e9 for x in f], marker=".", ms=4, lw=1,
                    color=cmap(b / 15), label=f"b{b}")
        ax.axvspan(VL, VH, color="0.92", zorder=0, label="_window")
        for v in V_OUTER:
            ax.axvline(v, color="0.5", ls=":", lw=1)
        for fl in (F_LOW, F_HIGH):
            ax.axhline(fl, color="tab:red", ls="--", lw=1)
            ax.text(V_OUTER[1] + 0.004, fl, f"{fl:g} GHz", color="tab:red", va="center",
                    fontsize=8)
        ax.set_xlim(V_OUTER[0] - 0.01, V_OUTER[1] + 0.06)
        ax.set_xlabel("vctrl / VDD  (shaded: window VL..VH = 0.30..0.70 VDD; dotted: 0.25, 0.75 VDD)")
        ax.set_ylabel("ring frequency (GHz)")
        ax.set_title(f"Ring tuning, 16 bands, corner {c} ({vdd:g} V, {temp:g} C): schematic\n"
                     f"ring runs of the model bench; {label}", fontsize=10)
        ax.grid(True, lw=0.3)
        ax.legend(ncol=2, fontsize=7, loc="upper left", title="band", title_fontsize=7)
        fig.tight_layout()
        made.append(save(fig, out_dir, f"tuning_{c}.png"))
    return made


# ---------------------------------------------------------------------------------------------
def read_replay(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    ks, ps, err = [], [], None
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            w = line.split()
            if not w:
                continue
            if w[0] == "theta" and len(w) == 3:
                try:
                    ks.append(int(w[1]))
                    ps.append(float(w[2]))
                except ValueError:
                    raise PlotError(f"{path}:{n}: unreadable theta line")
            elif w[0] == "model_err_pct" and len(w) == 3:
                err = float(w[2])
    if not ks:
        raise PlotError(f"{path}: no theta lines")
    return ks, ps, err


def plot_lock(run, label, out_dir, **_):
    """Phase error against reference cycle: schematic settling run and the model's replay."""
    fig, axes = plt.subplots(1, 3, figsize=FIGSIZE, sharey=True)
    steps = []
    for ax, c in zip(axes, CORNERS):
        sp = os.path.join(run, "loop", c, "replay", "replay_step.txt")
        kv = read_keyvals(sp)
        th = floats(sp, "theta_tran", need(sp, kv, "theta_tran"))
        ks, ps, err = read_replay(os.path.join(run, "loop", c, "replay", "replay.out"))
        ax.plot(range(len(th)), [x * 1e12 for x in th], lw=1.6, color="tab:blue",
                label="schematic settling run\n(ring, divider behavioural)")
        ax.plot(ks, ps, lw=1.2, ls="--", color="tab:orange", label="model (replay)")
        ax.axhline(0, color="0.5", lw=0.6)
        ax.grid(True, lw=0.3)
        e = f"\nmodel_err_pct {err:.1f} %" if err is not None else ""
        ax.set_title(f"{c}: N {kv.get('n', '?')}, band {kv.get('band', '?')}, "
                     f"code {kv.get('code', '?')}{e}", fontsize=8)
        steps.append(float(need(sp, kv, "step")) * 1e12)
        ax.set_xlabel("reference cycle k")
    axes[0].set_ylabel("phase error t_fb - t_ref (ps)")
    axes[0].legend(fontsize=7)
    fig.suptitle(f"Lock transient after a {max(steps):.0f} ps phase step: schematic settling run "
                 f"(loop bench) "
                 f"and the loop model's replay\n{label}", fontsize=10)
    fig.tight_layout()
    return [save(fig, out_dir, "lock_transient.png")]


# ---------------------------------------------------------------------------------------------
def noise_table(pllmodel, params):
    if not os.access(pllmodel, os.X_OK):
        raise PlotError(f"{pllmodel}: not built (make)")
    if not os.path.isfile(params):
        raise PlotError(f"{params}: no such file")
    p = subprocess.run([pllmodel, "noise", params], capture_output=True, text=True)
    if p.returncode != 0:
        first = (p.stderr.strip() or p.stdout.strip()).splitlines()[:1]
        why = first[0] if first else "no message"
        if why.startswith("usage:") and "noise" not in why:
            why += " (pllmodel has no noise verb yet)"
        raise PlotError(f"`{pllmodel} noise {params}` failed (exit {p.returncode}): {why}")
    lines = [ln for ln in p.stdout.splitlines() if ln.strip() and not ln.startswith("note:")]
    heads = [i for i, ln in enumerate(lines) if ln.startswith("#") and ln.lstrip("#").split()[:1] == ["f_hz"]]
    if len(heads) != 1:
        raise PlotError(f"`{pllmodel} noise`: not one header line '# f_hz ...' ({len(heads)})")
    if any(not ln.startswith("#") for ln in lines[:heads[0]]):
        raise PlotError(f"`{pllmodel} noise`: numbers before the header line")
    lines = lines[heads[0]:]
    head = lines[0].lstrip("#").split()
    if len(head) < 3 or head[0] != "f_hz" or head[-1] != "total":
        raise PlotError(f"`{pllmodel} noise`: header is not '# f_hz <source> ... total'")
    rows = []
    for ln in lines[1:]:
        if ln.startswith("#"):
            continue
        try:
            r = [float(x) for x in ln.split()]
        except ValueError:
            raise PlotError(f"`{pllmodel} noise`: unreadable row: {ln[:60]}")
        if len(r) != len(head):
            raise PlotError(f"`{pllmodel} noise`: row of {len(r)} columns, header {len(head)}")
        rows.append(r)
    if len(rows) < 2:
        raise PlotError(f"`{pllmodel} noise`: fewer than two rows")
    return head, rows


def plot_noise(run, label, out_dir, pllmodel, **_):
    """Output phase noise by source, the model's estimate, one figure per corner."""
    made = []
    for c in CORNERS:
        params = os.path.join(run, "model", c, "model_params.txt")
        head, rows = noise_table(pllmodel, params)
        f = [r[0] for r in rows]
        fig, ax = plt.subplots(figsize=FIGSIZE)
        for j, name in enumerate(head[1:], 1):
            total = name == "total"
            ax.semilogx(f, [r[j] for r in rows], lw=2.2 if total else 1.2,
                        color="k" if total else None, label=name)
        ax.axvspan(1e5, 125e6, color="0.94", zorder=0)
        ax.set_xlabel("offset frequency (Hz)  (shaded: the jitter band, 100 kHz to 125 MHz)")
        ax.set_ylabel("phase noise at the output (dBc/Hz)")
        ax.set_title(f"Phase noise by source, corner {c}: model estimate (pllmodel noise)\n"
                     f"parameters fitted by the model bench; {label}", fontsize=10)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=8)
        fig.tight_layout()
        made.append(save(fig, out_dir, f"phase_noise_{c}.png"))
    return made


# ---------------------------------------------------------------------------------------------
def read_seeds(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file (the phases bench has not run in this run)")
    errs = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            w = line.split()
            if not w or w[0].startswith("#"):
                continue
            if len(w) != 3:
                raise PlotError(f"{path}:{n}: not 'seed k error_ps'")
            try:
                errs.append(float(w[2]))
            except ValueError:
                raise PlotError(f"{path}:{n}: unreadable error")
    if not errs:
        raise PlotError(f"{path}: no rows")
    return errs


def plot_phases(run, label, out_dir, **_):
    """Histogram of the adjacent-phase spacing errors of the 30 seeds, three corners."""
    data = {c: read_seeds(os.path.join(run, "phases", c, "phases_seeds.txt")) for c in CORNERS}
    lo = min(min(v) for v in data.values())
    hi = max(max(v) for v in data.values())
    span = max(abs(lo), abs(hi), SPACING_LIMIT_PS) * 1.05
    bins = [-span + i * 2 * span / 40 for i in range(41)]
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for c, col in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        v = data[c]
        ax.hist(v, bins=bins, histtype="step", lw=1.5, color=col,
                label=f"{c}: {len(v)} spacings, worst {max(abs(x) for x in v):.2f} ps")
    for s in (-SPACING_LIMIT_PS, SPACING_LIMIT_PS):
        ax.axvline(s, color="tab:red", ls="--", lw=1)
    ax.set_xlabel("adjacent-phase spacing error (ps); dashed: the 3 ps limit")
    ax.set_ylabel("count")
    ax.set_title(f"Phase spacing over the mismatch seeds at 4.75 GHz: schematic (phases bench)\n"
                 f"{label}", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    return [save(fig, out_dir, "phase_spacing.png")]


# ---------------------------------------------------------------------------------------------
def read_frac_tones(path):
    """{case: [(N.F, dBc), ...]} from the per-case notes of `pllmodel frac`."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file (the model bench has not run in this run)")
    ideal = re.compile(r"^note: N\.F ([0-9.]+) quantisation line alone .*?largest tone (-?[0-9.]+) dBc")
    tapped = re.compile(r"^note: N\.F ([0-9.]+) F 0x[0-9a-f]+, ([^:]+): .*?largest spur (-?[0-9.]+) dBc")
    out = {}
    with open(path) as fh:
        for line in fh:
            m = ideal.match(line)
            if m:
                out.setdefault("taps ideal, pump matched", []).append((float(m.group(1)), float(m.group(2))))
                continue
            m = tapped.match(line)
            if m:
                out.setdefault(m.group(2) + ", fitted pump", []).append((float(m.group(1)), float(m.group(3))))
    if not out:
        raise PlotError(f"{path}: no per-case notes")
    return out


def plot_fracspur(run, label, out_dir, **_):
    """The largest fractional tone at each N.F of the set, three corners, the model."""
    data = {c: read_frac_tones(os.path.join(run, "model", c, "pllmodel_frac.out")) for c in CORNERS}
    fig, axes = plt.subplots(1, 3, figsize=(12, 4.5), sharey=True)
    for ax, c in zip(axes, CORNERS):
        for (case, pts), mk in zip(sorted(data[c].items()), ("o", "s", "^", "v")):
            pts.sort()
            ax.plot([p[0] for p in pts], [max(p[1], TONE_FLOOR_DBC) for p in pts], mk, ms=4, label=case)
        ax.axhline(SPUR_LIMIT_DBC, color="tab:red", ls="--", lw=1)
        ax.set_title(f"corner {c}", fontsize=10)
        ax.set_ylim(TONE_FLOOR_DBC - 2, -20)
        ax.set_xlabel(f"N.F  (no tone over {TONE_FLOOR_DBC:.0f} dBc: drawn at it)")
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("largest tone (dBc); dashed: the -50 dBc row")
    axes[0].legend(fontsize=7)
    fig.suptitle(f"Fractional tones over the set of N.F: model (pllmodel frac, the logic's modulator)\n{label}",
                 fontsize=10)
    fig.tight_layout()
    return [save(fig, out_dir, "frac_spur_scan.png")]


PLOTS = {"tuning": plot_tuning, "lock": plot_lock, "noise": plot_noise, "phases": plot_phases,
         "fracspur": plot_fracspur}


def default_label(run):
    vc = os.path.join(run, "values.csv")
    if os.path.isfile(vc):
        d = datetime.datetime.fromtimestamp(os.path.getmtime(vc), datetime.timezone.utc)
        return f"run {run} of {d:%Y-%m-%d %H:%M} UTC"
    return f"run {run}"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("plots", nargs="*", metavar="PLOT", help="tuning, lock, noise, phases, fracspur")
    ap.add_argument("--run", default="build/signoff/pll/spec")
    ap.add_argument("--label", default="")
    ap.add_argument("--out", default="doc/plots")
    ap.add_argument("--pllmodel", default="build/bin/pllmodel")
    a = ap.parse_args()
    bad = [p for p in a.plots if p not in PLOTS]
    if bad:
        sys.exit(f"plots: unknown plot(s) {' '.join(bad)}: choose from {' '.join(PLOTS)}")
    if not os.path.isdir(a.run):
        sys.exit(f"plots: {a.run}: no such run folder")
    os.makedirs(a.out, exist_ok=True)
    label = a.label or default_label(a.run)
    failed = []
    for name in a.plots or list(PLOTS):
        try:
            for path in PLOTS[name](a.run, label, a.out, pllmodel=a.pllmodel):
                print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)", file=sys.stderr)
        except PlotError as e:
            failed.append(name)
            print(f"plots: {name}: NOT DRAWN: {e}", file=sys.stderr)
    if failed:
        print(f"plots: {len(failed)} plot(s) not drawn: {' '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
