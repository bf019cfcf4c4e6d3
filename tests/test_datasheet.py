import pytest

from lahmon import datasheet
from lahmon.datasheet import DatasheetError

LIMITS = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "OTA gain"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 74
unit = "dB"
about = "SNDR"

[[spec]]
name = "never"
figure = "x.y"
max = 1
about = "not run"
"""

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


@pytest.fixture
def limits(tmp_path):
    return datasheet.read_limits([write(tmp_path, "limits.toml", LIMITS)])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_least_typical_greatest(tmp_path, limits, order):
    entries = ["gain,ss_cold,62.5,dB,extracted", "gain,tt,70.25,dB,extracted", "gain,ff_hot,66,dB,schematic"]
    text = HEADER + "\n".join(entries[k] for k in order) + "\nsndr,tt,80.1,dB,schematic\n"
    values = datasheet.read_values(write(tmp_path, "values.csv", text))
    gain, sndr, never = datasheet.summarise(limits, values)
    assert gain == ("OTA gain", "≥ 60", "62.5", "70.25", "70.25", "dB", "extracted and schematic")
    assert sndr[4] == "80.1" and sndr[6] == "model"
    assert never[6] == "not measured" and never[1] == "≤ 1"


def test_typical_of_a_sample_row(tmp_path, limits):
    text = HEADER + 'gain,"tt, 3sigma of 30 samples",61,dB,schematic\ngain,"ff_hot, 3sigma of 30 samples",64,dB,schematic\n'
    gain = datasheet.summarise(limits, datasheet.read_values(write(tmp_path, "values.csv", text)))[0]
    assert gain[2:5] == ("61", "61", "64")


def test_logic_rows_name_their_tool(tmp_path):
    limits = datasheet.read_limits([write(tmp_path, "limits.toml", """
[[spec]]
name = "bench"
figure = "trim_bench.failures"
max = 0

[[spec]]
name = "slack"
figure = "trim_flow.slack_slow_ns"
min = 0
""")])
    text = HEADER + "bench,tt,0,,schematic\nslack,tt,0.8,ns,schematic\n"
    bench, slack = datasheet.summarise(limits, datasheet.read_values(write(tmp_path, "values.csv", text)))
    assert bench[6] == "Icarus" and slack[6] == "OpenROAD flow"


def test_typical_span(tmp_path, limits):
    text = HEADER + "gain,tt vin_fs=0.5,61,dB,schematic\ngain,tt vin_fs=-0.5,63,dB,schematic\n"
    gain = datasheet.summarise(limits, datasheet.read_values(write(tmp_path, "values.csv", text)))[0]
    assert gain[3] == "61 to 63"


def test_garbled_value(tmp_path):
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(write(tmp_path, "values.csv", HEADER + "gain,tt,abc,dB,schematic\n"))


def test_wrong_columns(tmp_path):
    with pytest.raises(DatasheetError, match="columns"):
        datasheet.read_values(write(tmp_path, "values.csv", "row,value\ngain,1\n"))


def test_missing_file(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(str(tmp_path / "none.csv"))


def test_unknown_row(tmp_path, limits):
    values = datasheet.read_values(write(tmp_path, "values.csv", HEADER + "other,tt,1,,schematic\n"))
    with pytest.raises(DatasheetError, match="other"):
        datasheet.summarise(limits, values)


def test_render_names_the_run(limits):
    text = datasheet.render(datasheet.summarise(limits, []), "CI on commit abc1234")
    assert "CI on commit abc1234" in text.splitlines()[0]
    assert text.count("   * - ") == 4


# OFFSET SAMPLES

def write_sample(root, corner, index, text):
    folder = root / "spec" / "offset" / f"{corner}_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_offsets_by_corner(tmp_path):
    write_sample(tmp_path, "tt", 1, "trimmed_mv = 0.25\nuntrimmed_mv = -2.5\ncode = 21\n")
    write_sample(tmp_path, "ss_hot", 2, "untrimmed_mv = 1.0\ntrimmed_mv = -0.1\n")
    write_sample(tmp_path, "tt", 3, "trimmed_mv = -0.125\nuntrimmed_mv = 3.0\n")
    samples = datasheet.read_offsets(tmp_path)
    assert sorted(samples["tt"]) == [(-2.5, 0.25), (3.0, -0.125)]
    assert samples["ss_hot"] == [(1.0, -0.1)]
    datasheet.plot_offsets(samples, "test", tmp_path / "offset.png")
    assert (tmp_path / "offset.png").read_bytes()[:4] == b"\x89PNG"


def test_offsets_missing_figure(tmp_path):
    write_sample(tmp_path, "tt", 1, "trimmed_mv = 0.25\n")
    with pytest.raises(DatasheetError, match="untrimmed_mv"):
        datasheet.read_offsets(tmp_path)


def test_offsets_garbled(tmp_path):
    write_sample(tmp_path, "tt", 1, "trimmed_mv = abc\nuntrimmed_mv = 1\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_offsets(tmp_path)


def test_offsets_none(tmp_path):
    with pytest.raises(DatasheetError, match="no offset samples"):
        datasheet.read_offsets(tmp_path)
