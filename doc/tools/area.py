#!/usr/bin/python3
"""Area estimate of the analog blocks, counted from the schematics in spice/ (an estimate: there is
no layout). Prints a markdown table; doc/tools/datasheet.py puts it in the datasheet.

    /usr/bin/python3 doc/tools/area.py

Per device, from the kit's layout rules ("ASAP7: A 7-nm finFET predictive process design kit",
Clark et al., Microelectronics Journal, 2016; as spice/junction.inc states them):
  transistor  nfin x fin pitch 27 nm x contacted gate pitch 54 nm x (l / 20 nm): a gate longer than
              the drawn 20 nm takes that many gate pitches (l = 40 nm: 0.002916 um2 a fin)
  capacitor   as MOS capacitance at the gate capacitance of a fin in inversion, 0.09 fF a fin at
              l = 40 nm (the band capacitors' figure, spice/vco.sp), so 30.9 fF/um2
  resistor    at 500 ohm/sq (the architecture, Passives), drawn one contacted gate pitch (54 nm) wide
              on a pitch of two (108 nm): 0.005832 um2 a square; nominal values (rs = 1)
Not counted: {cw} wire loads (they model wires, not devices) and sampler_load (the lanes' samplers,
the PLL's load). Device area only: wells, taps, guard rings and routing come on top, so a layout
will be larger.
"""
import os
import re
import sys

FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
L_DRAWN = 20e-9
CAP_PER_FIN = 0.09e-15          # F, a fin at l = 40 nm in inversion
CAP_FIN_AREA = FIN_PITCH * GATE_PITCH * 2      # m2, a fin at l = 40 nm
OHM_PER_SQ = 500.0
SQ_AREA = GATE_PITCH * 2 * GATE_PITCH          # m2, a square 54 nm wide on a 108 nm pitch
NOT_COUNTED = {"sampler_load"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def passive_value(text):
    """{7.5p*cs} -> 7.5e-12; {cw} -> None (a wire load)."""
    t = text.strip().strip("{}").replace(" ", "")
    if t == "cw":
        return None
    t = re.sub(r"\*(rs|cs)$", "", t)
    return spice_number(t)


def read_subckts(folder):
    """{name: {"fins_area": m2, "fins": n, "c": F, "c_area": m2, "r": ohm, "r_area": m2,
    "children": [subckt names]}} from every .sp file in folder."""
    cells = {}
    for fn in sorted(os.listdir(folder)):
        if not fn.endswith(".sp"):
            continue
        with open(os.path.join(folder, fn)) as fh:
            lines = []
            for raw in fh:
                s = raw.split("$", 1)[0].rstrip()
                if s.startswith("+") and lines:
                    lines[-1] += " " + s[1:]
                elif s and not s.startswith("*"):
                    lines.append(s)
        cur = None
        for s in lines:
            w = s.split()
            key = w[0].lower()
            if key == ".subckt":
                cur = cells.setdefault(w[1], {"fins": 0, "fins_area": 0.0, "c": 0.0, "c_area": 0.0,
                                              "r": 0.0, "r_area": 0.0, "children": []})
            elif key == ".ends":
                cur = None
            elif cur is None:
                continue
            elif key[0] == "m":
                p = dict(x.split("=", 1) for x in w if "=" in x)
                nfin = int(p.get("nfin", "1"))
                length = spice_number(p.get("l", "20n"))
                cur["fins"] += nfin
                cur["fins_area"] += nfin * FIN_PITCH * GATE_PITCH * max(1.0, length / L_DRAWN)
            elif key[0] == "c":
                v = passive_value(w[3])
                if v is not None:
                    cur["c"] += v
                    cur["c_area"] += v / CAP_PER_FIN * CAP_FIN_AREA
            elif key[0] == "r":
                v = passive_value(w[3])
                if v is not None:
                    cur["r"] += v
                    cur["r_area"] += v / OHM_PER_SQ * SQ_AREA
            elif key[0] == "x":
                ports = [x for x in w[1:] if "=" not in x]
                cur["children"].append(ports[-1])
    return cells


def total(cells, name):
    c = cells[name]
    t = {k: c[k] for k in ("fins", "fins_area", "c", "c_area", "r", "r_area")}
    for ch in c["children"]:
        if ch in NOT_COUNTED:
            continue
        if ch not in cells:
            raise KeyError(f"subcircuit {ch} (in {name}) not found in spice/")
        sub = total(cells, ch)
        for k in t:
            t[k] += sub[k]
    return t


def table(folder="spice", top="pll"):
    cells = read_subckts(folder)
    if top not in cells:
        raise KeyError(f"top {top} not found in {folder}/")
    groups = {}
    for ch in cells[top]["children"]:
        if ch in NOT_COUNTED:
            continue
        groups[ch] = groups.get(ch, 0) + 1
    own = total(cells | {top: dict(cells[top], children=[])}, top)
    out = ["| block | instances | fins | transistors (um2) | capacitance (pF) | capacitors as MOS (um2) "
           "| resistance (kohm) | resistors (um2) | block total (um2) |",
           "|---|---|---|---|---|---|---|---|---|"]
    grand = 0.0
    for name, n in groups.items():
        t = total(cells, name)
        area = n * (t["fins_area"] + t["c_area"] + t["r_area"]) * 1e12
        grand += area
        out.append(f"| {name} | {n} | {n * t['fins']} | {n * t['fins_area'] * 1e12:.2f} | "
                   f"{n * t['c'] * 1e12:.2f} | {n * t['c_area'] * 1e12:.1f} | {n * t['r'] / 1e3:.1f} | "
                   f"{n * t['r_area'] * 1e12:.2f} | {area:.2f} |")
    if own["fins"] or own["c"] or own["r"]:
        area = (own["fins_area"] + own["c_area"] + own["r_area"]) * 1e12
        grand += area
        out.append(f"| {top} (its own devices) | 1 | {own['fins']} | {own['fins_area'] * 1e12:.2f} | "
                   f"{own['c'] * 1e12:.2f} | {own['c_area'] * 1e12:.1f} | {own['r'] / 1e3:.1f} | "
                   f"{own['r_area'] * 1e12:.1f} | {area:.2f} |")
    out.append(f"| **analog total** | | | | | | | | **{grand:.0f}** |")
    return out


if __name__ == "__main__":
    try:
        print("\n".join(table()))
    except (KeyError, ValueError) as e:
        sys.exit(f"area: {e}")
