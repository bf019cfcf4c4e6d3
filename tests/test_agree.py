import numpy as np
import pytest

from lahmon import agree, loop, model
from lahmon.density import MeasureError
from lahmon.wrdata import WrdataError
from test_density import write_run

# Passives that give the nominal coefficients a1 = 0.12, c1 = 0.4, a2 = 0.096 at 2 MHz
RIN1, CI1 = 451e3, 1 / (2e6 * 451e3 * 0.12)
RIN2, CI2 = 451e3, 1 / (2e6 * 451e3 * 0.4)
RDAC1 = 225.5e3
RDAC2 = 1 / (2e6 * 2 * 0.096 * CI2)
X1, X2 = -0.35, -0.12  # int1 and int2 at clock 32, V differential
VIN = 0.3


def corner_blocks(**changes):
    """Ideal blocks with the passives that give the nominal coefficients, and any group replaced."""
    figures = loop.ideal_blocks()
    figures.update(rin1_ohm=RIN1, rdac1_ohm=RDAC1, ci1_f=CI1, rin2_ohm=RIN2, rdac2_ohm=RDAC2, ci2_f=CI2)
    figures.update(changes)
    return figures


def expected_bits(x1=X1, x2=X2, first_bit=0, figures=None):
    figures = corner_blocks() if figures is None else figures
    record = loop.run(loop.Loop.from_blocks(figures), 256, loop.constant(VIN), state=(x1, x2),
                      first_bit=first_bit, previous=first_bit)
    return record.bits[0]


def write_agree_run(folder, counted, x1=X1, x2=X2):
    """The transistors' trace: int1 and int2 held at the model's start state, in the bench's signs."""
    bits = np.concatenate(([1, 0] * 16, counted, [0, 1]))
    write_run(folder, bits, vin_fs=VIN, diff1=lambda t: np.full_like(t, x1), diff2=lambda t: np.full_like(t, x2))
    return folder


# COUNTS

def test_same_bits_agree(tmp_path):
    counted = expected_bits()
    figures = agree.measure(write_agree_run(tmp_path, counted), corner_blocks())
    assert figures["ones"] == figures["ones_model"] == counted.sum()
    assert figures["density_diff_pct"] == 0
    assert figures["int1_start_v"] == pytest.approx(X1, abs=1e-6)
    assert figures["int2_start_v"] == pytest.approx(X2, abs=1e-6)


@pytest.mark.parametrize("change, diff", [(+1, -0.78125), (-1, 0.78125), (+2, -1.5625)])
def test_counts_apart(tmp_path, change, diff):
    counted = expected_bits().copy()
    targets = np.flatnonzero(counted == (0 if change > 0 else 1))[1:abs(change) + 1]
    counted[targets] = 1 - counted[targets]
    figures = agree.measure(write_agree_run(tmp_path, counted), corner_blocks())
    assert figures["ones"] - figures["ones_model"] == change
    assert figures["density_diff_pct"] == pytest.approx(diff, abs=1e-9)


def test_int1_read_the_other_way(tmp_path):
    # The trace holds int1 with the opposite sign, so the model starts from -X1 and counts other ones.
    counted = expected_bits()
    folder = write_agree_run(tmp_path, counted, x1=-X1)
    figures = agree.measure(folder, corner_blocks())
    apart = expected_bits(x1=-X1).sum() - counted.sum()
    assert figures["ones_model"] - figures["ones"] == apart
    assert abs(apart) >= 2
    assert figures["density_diff_pct"] == pytest.approx(apart * 0.78125, abs=1e-9)


def test_first_decision_taken_from_the_transistors(tmp_path):
    counted = expected_bits(first_bit=1)
    figures = agree.measure(write_agree_run(tmp_path, counted), corner_blocks())
    assert figures["density_diff_pct"] == 0
    assert not np.array_equal(counted, expected_bits(first_bit=0))


# THE MODEL IS THE ONE GIVEN

def test_ota1_offset_of_the_blocks_moves_the_model(tmp_path):
    # 20 mV at OTA1's input is 60 mV at the modulator's, so the density moves by 3 %, 7.7 counts in 256
    counted = expected_bits()
    ota1 = dict(corner_blocks()["ota1"], offset_v=0.02)
    shifted = corner_blocks(ota1=ota1)
    figures = agree.measure(write_agree_run(tmp_path, counted), shifted)
    assert figures["ones_model"] == expected_bits(figures=shifted).sum()
    assert 6 <= figures["ones_model"] - figures["ones"] <= 9


def test_blocks_without_a_group_fail(tmp_path):
    figures = corner_blocks()
    del figures["dac2"]
    with pytest.raises(loop.BlocksError, match="dac2"):
        agree.measure(write_agree_run(tmp_path, expected_bits()), figures)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        agree.measure(tmp_path, corner_blocks())


def test_modulator_deck(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches/host.sp").write_text("* host\n.include spice/top.spice\nvclk clk 0 1\n")
    (tmp_path / "spice/top.spice").write_text(".subckt top a\n.ends top\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include benches/host.sp\n.include /abs/lib.spice\n.end\n")
    text = agree.modulator_deck("/models/header.spice", "/cells/netlist.spice", 0.3, deck, root=tmp_path)
    lines = text.splitlines()
    assert lines[:4] == ["* title", ".include /models/header.spice", ".include /cells/netlist.spice",
                         ".param vin_fs=0.3"]
    # relative includes inlined, nested ones too; absolute ones left for ngspice
    assert not [line for line in lines if line.startswith(".include benches") or line.startswith(".include spice")]
    assert lines.index(".subckt top a") < lines.index("vclk clk 0 1") < lines.index(".include /abs/lib.spice")
    assert lines[-1] == ".end"


def test_modulator_deck_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include benches/none.sp\n.end\n")
    with pytest.raises(MeasureError, match="none.sp"):
        agree.modulator_deck("/h", "/n", 0.3, deck, root=tmp_path)


def test_modulator_deck_self_include_fails(tmp_path):
    (tmp_path / "a.sp").write_text(".include a.sp\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include a.sp\n")
    with pytest.raises(MeasureError, match="itself"):
        agree.modulator_deck("/h", "/n", 0.3, deck, root=tmp_path)


def test_bench_needs_the_input(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_VREFP", "1.4"), ("SIGNOFF_VREFN", "0.4"), ("SIGNOFF_VCM", "0.9")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_VIN_FS", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VIN_FS"):
        agree.bench()


def test_compare_on_a_power_down_run(tmp_path):
    # The bench counts the same window for the power-down rows and the comparison.
    from lahmon import powerdown
    from test_powerdown import write_run as write_pd_run
    run = powerdown.load(write_pd_run(tmp_path, ones=166))
    figures = agree.compare(run, corner_blocks())
    assert figures["ones"] == powerdown.pd_figures(run)["ones"] == 166
    assert figures["ones_model"] == figures["ones"] + figures["density_diff_pct"] / 100 * 256 / 2
