#!/usr/bin/env python3
"""Kit and netlist copies in which each group of devices has its own mismatch switch.

The SKY130 kit draws every mismatch term as AGAUSS(0,1,1) times the global MC_MM_SWITCH inside each device's
subcircuit. This script writes, under an output folder in build/ (never committed):

- copies of the kit's continuous model files and of its resistor wrappers in which every device subcircuit
  takes a parameter mmsw (default 1) and every MC_MM_SWITCH becomes MC_MM_SWITCH*mmsw; the wide pnp takes
  mmis and mmbf for its IS/XTI and BF draws apart;
- a kit header for one corner (the same files, in the same order, as the sign-off's header for that corner,
  with MC_MM_SWITCH=1);
- one cells file, the project's leaf netlists joined, in which each kit device instance passes its group's
  switch parameter (sw_<group>), by the rules in GROUPS.

Every AGAUSS call stays in place (a switch at 0 multiplies its draw by zero), so the draws happen in the same
order and each seed gives each device the same draws as the sign-off's mismatch run. A kit device instance that
no rule names, a kit file that is missing, or a draw outside a subcircuit stops the script.

Usage: mm_switch.py OUTDIR CORNER NETLIST...   (CORNER: tt, slow_cold or fast_hot)
"""
import re
import sys
from pathlib import Path

KIT = Path("/opt/pdk/sky130A/libs.tech/combined")

# Process, resistor, capacitor and rescap corner of each corner, as in the project's `make kit`.
CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", "typical"),
    "slow_cold": ("ss", "high", "high", "high", "high"),
    "fast_hot": ("ff", "low", "low", "low", "low"),
}
MODEL_FILES = ["models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]

# (cell, instance-name pattern, {switch parameter of the kit subcircuit: group}); the first match wins.
# Group names become the deck parameters sw_<group>. Every kit device instance must match a rule.
GROUPS = [
    ("vref_core", r"XQ1$", {"mmis": "q1", "mmbf": "bf"}),
    ("vref_core", r"XQ2(\[|$)", {"mmis": "q2", "mmbf": "bf"}),
    ("vref_comp", r"XQ3$", {"mmis": "q3", "mmbf": "bf"}),
    ("vref_core", r"XMN[12]$", {"mmsw": "pair"}),
    ("vref_amp", r"X(MP3|MP4|RL3|RL4)(\[|$)", {"mmsw": "load"}),
    ("vref_core", r"XMP[12](\[|$)", {"mmsw": "m12"}),
    ("vref_core", r"XMP3(\[|$)", {"mmsw": "m3"}),
    ("vref_core", r"XMP4(\[|$)", {"mmsw": "m4"}),
    ("vref_core", r"XMP5(\[|$)", {"mmsw": "m5"}),
    ("vref_core", r"XRS", {"mmsw": "rdeg"}),
    ("vref_core", r"XR(1|2a|2b)(\[|$)", {"mmsw": "res"}),
    ("vref_comp", r"XR3", {"mmsw": "res"}),
    ("vref_out", r"XR4", {"mmsw": "res"}),
    ("vref_trim", r"XR", {"mmsw": "res"}),
    (".*", r".*", {"mmsw": "rest"}),
]
PNP = "sky130_fd_pr__pnp_05v5_w3p40l3p40"


def group_names():
    """Every group that a rule names, in the order of the rules."""
    out = []
    for _, _, sw in GROUPS:
        for g in sw.values():
            if g not in out:
                out.append(g)
    return out


def switch_models(text, name="model file"):
    """Return the model text with a switch parameter on every subcircuit and on every MC_MM_SWITCH draw.

    Lines are kept one for one. Inside a subcircuit, MC_MM_SWITCH becomes MC_MM_SWITCH*mmsw, except the wide
    pnp's mm_is and mm_bf draws, which take mmis and mmbf. A draw outside a subcircuit is an error.
    """
    out, sub, draws = [], None, 0
    for n, line in enumerate(text.splitlines(), 1):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            sub = low.split()[1]
            line = line.rstrip() + " mmsw=1" + (" mmis=1 mmbf=1" if sub == PNP else "")
        elif low.startswith(".ends"):
            sub = None
        elif "mc_mm_switch" in low and not low.startswith("*"):
            if sub is None:
                raise ValueError(f"{name}:{n}: a mismatch draw outside a subcircuit")
            sw = "mmsw"
            if sub == PNP:
                if re.search(r"\bmm_is\s*=", low):
                    sw = "mmis"
                elif re.search(r"\bmm_bf\s*=", low):
                    sw = "mmbf"
                else:
                    raise ValueError(f"{name}:{n}: a pnp draw that is neither mm_is nor mm_bf")
            line, k = re.subn(r"MC_MM_SWITCH", f"MC_MM_SWITCH*{sw}", line, flags=re.I)
            draws += k
        out.append(line)
    if sub is not None:
        raise ValueError(f"{name}: subcircuit {sub} has no .ends")
    return "\n".join(out) + "\n", draws


def switch_wrappers(text):
    """The kit's fixed-width resistor wrappers (res_*_po_WIDTH): pass mmsw down to the scalable resistor."""
    out = []
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            line = line.rstrip() + " mmsw=1"
        elif low.startswith("x") and "mult=mult" in low:
            line = line.rstrip() + " mmsw=mmsw"
        out.append(line)
    return "\n".join(out) + "\n"


def join_continuations(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def switch_cells(texts):
    """Join the leaf netlists and give each kit device instance its group's switch parameters.

    texts: list of (file name, netlist text). Returns (cells text, {group: instance count}).
    """
    out, count = [], {}
    for fname, text in texts:
        cell = None
        for line in join_continuations(text):
            words = line.split()
            low = line.strip().lower()
            if low.startswith(".subckt"):
                cell = words[1]
            elif low.startswith(".ends"):
                cell = None
            elif words and words[0][0] in "xX" and any(w.lower().startswith("sky130_fd_pr__") for w in words):
                if cell is None:
                    raise ValueError(f"{fname}: kit device {words[0]} outside a cell")
                for cpat, ipat, sw in GROUPS:
                    if re.fullmatch(cpat, cell) and re.match(ipat, words[0]):
                        break
                else:
                    raise ValueError(f"{fname}: no group for {cell}.{words[0]}")
                model = next(w for w in words if w.lower().startswith("sky130_fd_pr__"))
                if model.lower() != PNP:
                    sw = {"mmsw": sw.get("mmsw", "rest")}
                line += "".join(f" {p}={{sw_{g}}}" for p, g in sw.items())
                for g in sw.values():
                    count[g] = count.get(g, 0) + 1
            out.append(line)
    return "\n".join(out) + "\n", count


def header(corner, folder):
    """A kit header for the corner, ordered as the sign-off's, reading the switched copies in folder."""
    fet, res, cap, rres, rcap = CORNERS[corner]
    cont = KIT / "continuous"
    lines = [f"* kit header with a mismatch switch a device group, corner {corner} (written by scripts/mm_switch.py)",
             ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {cont}/parameters_{k}.spice" for k in (f"fet_{fet}", f"res_{res}", f"cap_{cap}")]
    lines.append(f".include {cont}/models_global.spice")
    lines += [f".include {folder}/{m}.spice" for m in MODEL_FILES]
    lines += [f".include {KIT}/corners/{fet}.spice", f".include {KIT}/corners/{fet}/specialized_cells.spice",
              f".include {folder}/res_{rres}__cap_{rcap}.spice", f".include {KIT}/rescap/res_{rres}__cap_{rcap}__lin.spice"]
    return "\n".join(lines) + "\n"


def rescap_copy(corner, folder):
    """The corner's rescap file with its include of the resistor wrappers pointed at the switched copy."""
    _, _, _, rres, rcap = CORNERS[corner]
    text = (KIT / "rescap" / f"res_{rres}__cap_{rcap}.spice").read_text()
    wrap = '.include "sky130_fd_pr__model__res.model.spice"'
    if wrap not in text:
        raise ValueError(f"res_{rres}__cap_{rcap}.spice: no include of the resistor wrappers")
    return text.replace(wrap, f".include {folder}/sky130_fd_pr__model__res.model.spice")


def main(argv):
    if len(argv) < 4 or argv[2] not in CORNERS:
        raise SystemExit(__doc__)
    folder, corner = Path(argv[1]).resolve(), argv[2]
    folder.mkdir(parents=True, exist_ok=True)
    for m in MODEL_FILES:
        text, draws = switch_models((KIT / "continuous" / f"{m}.spice").read_text(), m)
        (folder / f"{m}.spice").write_text(text)
        print(f"{m}: {draws} draws switched")
    wrappers = (KIT / "rescap" / "sky130_fd_pr__model__res.model.spice").read_text()
    (folder / "sky130_fd_pr__model__res.model.spice").write_text(switch_wrappers(wrappers))
    _, _, _, rres, rcap = CORNERS[corner]
    (folder / f"res_{rres}__cap_{rcap}.spice").write_text(rescap_copy(corner, folder))
    (folder / f"kit_{corner}.spice").write_text(header(corner, folder))
    cells, count = switch_cells([(p, Path(p).read_text()) for p in argv[3:]])
    (folder / "cells.spice").write_text("* leaf cells with mismatch switches (written by scripts/mm_switch.py)\n" + cells)
    print("instances per group: " + ", ".join(f"{g} {count.get(g, 0)}" for g in group_names()))


if __name__ == "__main__":
    main(sys.argv)
