#!/usr/bin/env python3
"""The chopped variant of the reference, as netlists, for the design runs of doc/design/chopper.md.

The product does not chop yet. This script writes the chopped variant that was built and measured, from
the product's own leaf netlists, so that its runs can be repeated (`make chop-proto`):

- vref_core: the input pair MN1, MN2 nfet_01v8_lvt W=10 L=2 nf=2, gates G1, G2 inside the cell; the input
  chopper, four switches (transmission gates, or nfet_01v8_lvt alone with --input n): A to G1 and SENSE to
  G2 in phase 1, A to G2 and SENSE to G1 in phase 2; ports P1 P1B P2 P2B after IB;
- vref_amp: the load MP3 (drain D1), MP4 (drain D2) pfet_01v8 W=64 L=4 nf=2 with gates on the line DG; the
  output chopper, four nfet_01v8_lvt W=1 L=0.15: DG to D1 and DO to D2 in phase 1, DG to D2 and DO to D1 in
  phase 2; MP5's gate, CC and the clamp MNC on DO; ports DG DO P1 P2 after PG;
- the other cells as they are, vref_chop (the two phases from CHOP, xschem/vref_chop.sch), and a top cell
  goolev_vref_chop with the pin CHOP after TRIM5 (start-up on DG and DO).

Every line that the change touches must be found in the product netlist as expected; a missing one stops the
script with a message naming it (a product change that the variant does not follow is not silently skipped).

Usage: chop_variant.py OUT.spice NETLIST_DIR [--input tg|n] [--wn W]
"""
import argparse
import re
import sys
from pathlib import Path

MOS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
       "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")

TOP = """* goolev_vref_chop: the reference with the chopped error amplifier (design variant, doc/design/chopper.md)
.subckt goolev_vref_chop VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CHOP
Xcore VDD VSS PG A B E2 SENSE D1 D2 TAIL E3 VREF IB P1 P1B P2 P2B vref_core
Xamp VDD VSS D1 D2 TAIL IB PG DG DO P1 P2 vref_amp
Xchop VDD VSS CHOP P1 P1B P2 P2B vref_chop
Xstart VDD VSS PG A VREF IB DG DO vref_startup
Xcomp VSS A B E3 vref_comp
Xtrim VDD VSS B E2 SENSE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PG vref_trim
Xout VSS VREF vref_out
* inter-cell wire loads (ideal C), as the product's top cell, and the phases' lines (100 um each)
CwPG PG VSS 20f
CwA A VSS 20f
CwB B VSS 20f
CwE2 E2 VSS 10f
CwSENSE SENSE VSS 10f
CwE3 E3 VSS 10f
CwD1 D1 VSS 10f
CwD2 D2 VSS 10f
CwDG DG VSS 20f
CwDO DO VSS 20f
CwTAIL TAIL VSS 10f
CwIB IB VSS 20f
CwVREF VREF VSS 20f
CwP1 P1 VSS 10f
CwP1B P1B VSS 10f
CwP2 P2 VSS 10f
CwP2B P2B VSS 10f
.ends goolev_vref_chop
"""


def joined(text):
    """SPICE continuation lines joined to their element line."""
    return re.sub(r"\n\+", " ", text)


def sub1(pattern, repl, text, what):
    """re.sub that must replace exactly once."""
    out, n = re.subn(pattern, repl, text, count=0, flags=re.M)
    if n != 1:
        raise ValueError(f"{what}: expected one match of {pattern!r}, found {n}")
    return out


def add_before_ends(text, lines, what):
    i = text.find("\n.ends")
    if i < 0:
        raise ValueError(f"{what}: no .ends")
    return text[:i] + "\n" + "\n".join(lines) + text[i:]


def core_variant(core, inp="tg", wn=2.0):
    t = joined(core)
    t = sub1(r"^\.subckt vref_core VDD VSS PG A B E2 SENSE D1 D2 TAIL E3 OUT IB$",
             ".subckt vref_core VDD VSS PG A B E2 SENSE D1 D2 TAIL E3 OUT IB P1 P1B P2 P2B", t, "vref_core ports")
    t = sub1(r"^XMN1 D1 A TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=\S+ W=\S+ nf=\S+",
             "XMN1 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=2", t, "MN1")
    t = sub1(r"^XMN2 D2 SENSE TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=\S+ W=\S+ nf=\S+",
             "XMN2 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=2", t, "MN2")
    sw = []
    for k, a, g, ph, phb in (("1", "A", "G1", "P1", "P1B"), ("2", "SENSE", "G2", "P1", "P1B"),
                             ("3", "A", "G2", "P2", "P2B"), ("4", "SENSE", "G1", "P2", "P2B")):
        sw.append(f"XMSW{k}N {a} {ph} {g} VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn:g} nf=1 {MOS}")
        if inp == "tg":
            sw.append(f"XMSW{k}P {a} {phb} {g} VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W={2 * wn:g} nf=1 {MOS}")
    return add_before_ends(t, sw, "vref_core")


def amp_variant(amp):
    t = joined(amp)
    t = sub1(r"^\.subckt vref_amp VDD VSS D1 D2 TAIL IB PG$",
             ".subckt vref_amp VDD VSS D1 D2 TAIL IB PG DG DO P1 P2", t, "vref_amp ports")
    t = sub1(r"^XMP3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 L=\S+ W=\S+ nf=\S+",
             "XMP3 D1 DG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=64 nf=2", t, "MP3")
    t = sub1(r"^XMP4 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 L=\S+ W=\S+ nf=\S+",
             "XMP4 D2 DG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=64 nf=2", t, "MP4")
    t = sub1(r"^XMNC D1 D1 D2 VSS", "XMNC DG DG DO VSS", t, "MNC")
    t = sub1(r"^XMP5 PG D2 s5 VDD", "XMP5 PG DO s5 VDD", t, "MP5")
    t = sub1(r"^XCC D2 z ", "XCC DO z ", t, "CC")
    sw = [f"XMSG1 DG P1 D1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 {MOS}",
          f"XMSG2 DG P2 D2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 {MOS}",
          f"XMSO1 DO P1 D2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 {MOS}",
          f"XMSO2 DO P2 D1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 {MOS}"]
    return add_before_ends(t, sw, "vref_amp")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("netdir")
    ap.add_argument("--input", choices=("tg", "n"), default="tg")
    ap.add_argument("--wn", type=float, default=2.0)
    a = ap.parse_args(argv)
    d = Path(a.netdir)
    try:
        parts = [core_variant((d / "vref_core.spice").read_text(), a.input, a.wn),
                 amp_variant((d / "vref_amp.spice").read_text())]
        for c in ("vref_chop", "vref_startup", "vref_comp", "vref_trim", "vref_out"):
            parts.append((d / f"{c}.spice").read_text())
    except (OSError, ValueError) as e:
        print(f"chop_variant: {e}", file=sys.stderr)
        return 1
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(parts) + "\n" + TOP)
    return 0


if __name__ == "__main__":
    sys.exit(main())
