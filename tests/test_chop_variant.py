"""scripts/chop_variant.py: the chopped variant's netlists from the product's (tests/cases/chop/ cut-down cells)."""
import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import chop_variant  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "chop"


def lines(text, prefix):
    return [l for l in text.splitlines() if l.startswith(prefix)]


def test_core_pair_and_transmission_gates():
    t = chop_variant.core_variant((CASES / "vref_core.spice").read_text(), "tg", 2.0)
    assert ".subckt vref_core VDD VSS PG A B E2 SENSE D1 D2 TAIL E3 OUT IB P1 P1B P2 P2B" in t
    assert lines(t, "XMN1 ")[0].startswith("XMN1 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=2 ")
    assert lines(t, "XMN2 ")[0].startswith("XMN2 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=2 ")
    # phase 1: A to G1, SENSE to G2; phase 2 crossed; the PMOS half on the complement, twice as wide
    assert lines(t, "XMSW1N ")[0].startswith("XMSW1N A P1 G1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ")
    assert lines(t, "XMSW2N ")[0].startswith("XMSW2N SENSE P1 G2 ")
    assert lines(t, "XMSW3N ")[0].startswith("XMSW3N A P2 G2 ")
    assert lines(t, "XMSW4N ")[0].startswith("XMSW4N SENSE P2 G1 ")
    assert lines(t, "XMSW4P ")[0].startswith("XMSW4P SENSE P2B G1 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 ")
    assert len(lines(t, "XMSW")) == 8
    assert t.rstrip().endswith(".ends")


def test_core_nfet_switches_alone():
    t = chop_variant.core_variant((CASES / "vref_core.spice").read_text(), "n", 0.5)
    sw = lines(t, "XMSW")
    assert len(sw) == 4 and all(" W=0.5 " in l and "nfet_01v8_lvt" in l for l in sw)


def test_amp_output_chopper():
    t = chop_variant.amp_variant((CASES / "vref_amp.spice").read_text())
    assert ".subckt vref_amp VDD VSS D1 D2 TAIL IB PG DG DO P1 P2" in t
    assert lines(t, "XMP3 ")[0].startswith("XMP3 D1 DG VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=64 nf=2")
    assert lines(t, "XMP4 ")[0].startswith("XMP4 D2 DG VDD VDD")
    assert lines(t, "XMP5 ")[0].startswith("XMP5 PG DO s5 VDD")
    assert lines(t, "XCC ")[0].startswith("XCC DO z ")
    assert lines(t, "XMNC ")[0].startswith("XMNC DG DG DO VSS")
    # diode side DG on D1 in phase 1 and D2 in phase 2; the output DO the other way round
    got = {l.split()[0]: l.split()[1:4] for l in lines(t, "XMS")}
    assert got == {"XMSG1": ["DG", "P1", "D1"], "XMSG2": ["DG", "P2", "D2"],
                   "XMSO1": ["DO", "P1", "D2"], "XMSO2": ["DO", "P2", "D1"]}


def test_whole_file(tmp_path):
    out = tmp_path / "cells.spice"
    assert chop_variant.main([str(out), str(CASES)]) == 0
    t = out.read_text()
    assert ".subckt goolev_vref_chop VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CHOP" in t
    assert re.search(r"^Xstart VDD VSS PG A VREF IB DG DO vref_startup$", t, re.M)
    assert len(re.findall(r"^\.subckt ", t, re.M)) == 8


def test_garbled_netlist_fails(tmp_path):
    for f in CASES.iterdir():
        shutil.copy(f, tmp_path / f.name)
    core = (tmp_path / "vref_core.spice").read_text().replace("XMN2 D2 SENSE", "XMN2 D2 SENSEX")
    (tmp_path / "vref_core.spice").write_text(core)
    with pytest.raises(ValueError, match="MN2"):
        chop_variant.core_variant(core)
    assert chop_variant.main([str(tmp_path / "out.spice"), str(tmp_path)]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_cell_fails(tmp_path):
    for f in CASES.iterdir():
        if f.name != "vref_trim.spice":
            shutil.copy(f, tmp_path / f.name)
    assert chop_variant.main([str(tmp_path / "out.spice"), str(tmp_path)]) == 1
