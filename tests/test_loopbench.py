from pathlib import Path

import pytest

from lahmon import blocks, loopbench, loopgain
from lahmon.density import MeasureError
from lahmon.loopbench import CutError
from test_loopgain import bench_files

CASE = (Path(__file__).parent / "cases" / "ota_sense.spice").read_text()


def lines_of(text):
    return [line for line in text.splitlines() if line]


# CUT AT THE SENSE GATE
def test_extracted_cell_is_cut_at_its_sense_gate():
    cut = lines_of(loopbench.cut_sense_gate(CASE, "ota9"))
    assert cut[0] == ".subckt ota9_cut vdd vss inp inn outp outn vcm ibias pd pdb cm_sense sense_gate"
    assert cut[-1] == ".ends ota9_cut"
    assert cut[4].startswith("Xf36 cm_dummy sense_gate cm_source_p vss sky130_fd_pr__nfet_01v8_lvt ad=1.16")
    assert cut[1] == "X8 net_1 cm_sense vss sky130_fd_pr__res_high_po_0p69 l=174.06"
    assert cut[2] == "X161 cm_sense outp sky130_fd_pr__cap_mim_m3_1 l=6 w=6"
    assert cut[3].startswith("Xf13 cm_error vcm cm_source_n")
    assert cut[5] == "Cw2 cm_dummy cm_sense 2.09024e-15"
    assert len(cut) == 7


def test_schematic_cell_keeps_its_continued_parameters():
    cut = lines_of(loopbench.cut_sense_gate(CASE, "ota8"))
    assert cut[0] == ".subckt ota8_cut vdd vss inp inn outp outn vcm ibias pd pdb cm_sense sense_gate"
    assert cut[1] == ("XME1 cm_dummy sense_gate cm_source_p vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 "
                      "ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1")
    assert cut[2].startswith("XRS1_6 cm_sense rs1_5")


def test_cell_not_in_the_netlist_raises():
    with pytest.raises(CutError, match="0 subcircuits named ota1"):
        loopbench.cut_sense_gate(CASE, "ota1")
    with pytest.raises(CutError, match="2 subcircuits"):
        loopbench.cut_sense_gate(CASE + CASE, "ota9")


def test_no_or_two_sense_devices_raise():
    with pytest.raises(CutError, match="0 transistors"):
        loopbench.cut_sense_gate(CASE.replace("Xf36 cm_dummy cm_sense", "Xf36 cm_dummy cm_other"), "ota9")
    doubled = CASE.replace("Cw2 ", "Xf37 cm_dummy cm_sense cm_source_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1\nCw2 ")
    with pytest.raises(CutError, match="2 transistors"):
        loopbench.cut_sense_gate(doubled, "ota9")


def test_garbled_cell_raises():
    with pytest.raises(CutError, match="no .ends"):
        loopbench.cut_sense_gate(CASE.split(".subckt ota8")[0].replace(".ends", ""), "ota9")
    with pytest.raises(CutError, match="already has a port"):
        loopbench.cut_sense_gate(CASE.replace("+ pdb", "+ pdb cm_sense"), "ota9")


# ECHOED FIGURES
LOG = """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
tail_margin_v = 0.384271
idd_ua = 123.522
No. of Data Rows : 181
"""


def test_echoed_figures():
    assert loopbench.printed(LOG) == {"tail_margin_v": 0.384271, "idd_ua": 123.522}
    assert loopbench.printed("") == {}


def test_garbled_or_repeated_echo_raises():
    with pytest.raises(MeasureError, match="unreadable"):
        loopbench.printed(LOG.replace("123.522", "12x.522"))
    with pytest.raises(MeasureError, match="given twice"):
        loopbench.printed(LOG + "idd_ua = 1.0\n")
    with pytest.raises(MeasureError, match="not finite"):
        loopbench.printed(LOG.replace("123.522", "nan"))


# THE BENCH
def fake_run(log):
    """A run_deck that leaves the traces of test_loopgain's bench and the given log."""
    def run_deck(folder, name, deck, outputs, timings):
        Path(folder, f"{name}.sp").write_text(deck)
        bench_files(Path(folder))
        Path(folder, f"{name}.log").write_text(log)
        return {}
    return run_deck


@pytest.fixture
def corner(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CASE)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("Loop deck\nxota vdd vss a b c d e f g h s sg ota9_cut\n.end\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": 27, "SIGNOFF_VDD": 1.8,
                        "SIGNOFF_VREFP": 1.4, "SIGNOFF_VREFN": 0.4, "SIGNOFF_VCM": 0.9}.items():
        monkeypatch.setenv(name, str(value))
    return tmp_path, deck


def test_bench_runs_the_deck_with_the_cut_cell(corner, monkeypatch):
    folder, deck = corner
    monkeypatch.setattr(blocks, "run_deck", fake_run(LOG))
    values = loopbench.bench(str(deck), "ota9")
    ran = (folder / "loop.sp").read_text().splitlines()
    assert ran[0] == "Loop deck"
    assert ran[1:4] == [f".include {folder}/header.spice", f".include {folder}/cells.spice",
                        f".include {folder}/{loopbench.CUT}"]
    assert (folder / loopbench.CUT).read_text().startswith(".subckt ota9_cut ")
    assert values["idd_ua"] == 123.522
    assert values["cm_pm_deg"] == pytest.approx(loopgain.figures(folder)["cm_pm_deg"])
    assert list(values)[:2] == ["tail_margin_v", "idd_ua"]


def test_echo_under_a_loop_figure_name_raises(corner, monkeypatch):
    folder, deck = corner
    monkeypatch.setattr(blocks, "run_deck", fake_run(LOG + "pm_deg = 60\n"))
    with pytest.raises(MeasureError, match="pm_deg"):
        loopbench.bench(str(deck), "ota9")


def test_main_prints_figures_and_fails_without_a_corner(corner, monkeypatch, capsys):
    folder, deck = corner
    monkeypatch.setattr(blocks, "run_deck", fake_run(LOG))
    monkeypatch.setattr("sys.argv", ["loopbench", str(deck), "ota9"])
    loopbench.main()
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["tail_margin_v", "idd_ua", "gain_db", "ugbw_mhz", "pm_deg", "gm_db",
                     "cm_pm_deg", "cm_input_db"]

    monkeypatch.setattr("sys.argv", ["loopbench", str(deck), "ota1"])
    with pytest.raises(SystemExit) as exit_info:
        loopbench.main()
    assert exit_info.value.code not in (0, None)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    monkeypatch.setattr("sys.argv", ["loopbench", str(deck), "ota9"])
    with pytest.raises(SystemExit) as exit_info:
        loopbench.main()
    assert exit_info.value.code not in (0, None)
    monkeypatch.setattr("sys.argv", ["loopbench", str(deck)])
    with pytest.raises(SystemExit) as exit_info:
        loopbench.main()
    assert exit_info.value.code not in (0, None)
