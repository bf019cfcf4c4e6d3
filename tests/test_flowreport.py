import subprocess
import sys
from pathlib import Path

import pytest

from lahmon import flowreport
from lahmon.flowreport import ReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLACK = CASES / "flow_slack.rpt"
SDC = CASES / "flow_final.sdc"
ROUTE = CASES / "flow_route.json"
FINISH = CASES / "flow_finish.json"


def sections(text):
    """Split a slack report into its sections, each with its header line."""
    parts = text.split("==== ")[1:]
    return ["==== " + part for part in parts]


def write(path, text):
    path.write_text(text)
    return path


def figures(slack=SLACK, sdc=SDC, route=ROUTE, finish=FINISH):
    return flowreport.figures(slack, sdc, route, finish)


# KNOWN ANSWER

def test_known_answer():
    result = figures()
    assert result["violations"] == 3 + 1 + 2 + 0 + 1
    assert result["slack_slow_ns"] == pytest.approx(-1.25, abs=1e-9)
    assert result["slack_fast_ns"] == pytest.approx(0.2544, abs=1e-9)


def test_worst_per_section():
    worst = flowreport.read_slack(SLACK)
    assert worst["slow", "setup"] == pytest.approx(-1.25)
    assert worst["slow", "hold"] == pytest.approx(0.9)
    assert worst["fast", "setup"] == pytest.approx(398.9081)
    assert worst["fast", "hold"] == pytest.approx(0.2544)


# BOTH ORDERS

def test_sections_reordered(tmp_path):
    reordered = "".join(reversed(sections(SLACK.read_text())))
    result = figures(slack=write(tmp_path / "slack.rpt", reordered))
    assert result["slack_slow_ns"] == pytest.approx(-1.25)
    assert result["slack_fast_ns"] == pytest.approx(0.2544)


def test_groups_reordered(tmp_path):
    swapped = []
    for section in sections(SLACK.read_text()):
        lines = section.strip().splitlines()
        swapped.append("\n".join(lines[:3] + lines[3:][::-1]) + "\n\n")
    worst = flowreport.read_slack(write(tmp_path / "slack.rpt", "".join(swapped)))
    assert worst == flowreport.read_slack(SLACK)


def test_corners_swapped(tmp_path):
    text = SLACK.read_text().replace("==== slow", "==== other").replace("==== fast", "==== slow")
    text = text.replace("==== other", "==== fast")
    result = figures(slack=write(tmp_path / "slack.rpt", text))
    assert result["slack_slow_ns"] == pytest.approx(0.2544)
    assert result["slack_fast_ns"] == pytest.approx(-1.25)


def test_setup_and_hold_swapped(tmp_path):
    text = SLACK.read_text().replace(" setup\n", " other\n").replace(" hold\n", " setup\n")
    text = text.replace(" other\n", " hold\n")
    worst = flowreport.read_slack(write(tmp_path / "slack.rpt", text))
    assert worst["slow", "hold"] == pytest.approx(-1.25)
    assert worst["fast", "setup"] == pytest.approx(0.2544)
    assert figures(slack=tmp_path / "slack.rpt")["slack_fast_ns"] == pytest.approx(0.2544)


def test_violations_add_up(tmp_path):
    route = write(tmp_path / "route.json", ROUTE.read_text().replace('_errors": 3', '_errors": 0'))
    assert figures(route=route)["violations"] == 4
    finish = write(tmp_path / "finish.json", FINISH.read_text().replace('max_cap": 0', 'max_cap": 5'))
    assert figures(finish=finish)["violations"] == 12


# MISSING OR GARBLED

@pytest.mark.parametrize("which", ["slack", "sdc", "route", "finish"])
def test_missing_file(tmp_path, which):
    with pytest.raises(ReportError, match="No such file"):
        figures(**{which: tmp_path / "absent"})


@pytest.mark.parametrize("header", ["==== slow setup", "==== fast hold"])
def test_missing_section(tmp_path, header):
    kept = [part for part in sections(SLACK.read_text()) if not part.startswith(header + "\n")]
    with pytest.raises(ReportError, match=f"no {header[5:]} section"):
        flowreport.read_slack(write(tmp_path / "slack.rpt", "".join(kept)))


def test_empty_section(tmp_path):
    text = SLACK.read_text().replace("asynchronous                            0.2544\n", "").replace(
        "clk                                    99.7713\n", "")
    with pytest.raises(ReportError, match="no path group in the fast hold section"):
        flowreport.read_slack(write(tmp_path / "slack.rpt", text))


def test_repeated_section(tmp_path):
    text = SLACK.read_text() + sections(SLACK.read_text())[0]
    with pytest.raises(ReportError, match="repeated"):
        flowreport.read_slack(write(tmp_path / "slack.rpt", text))


@pytest.mark.parametrize("bad", ["0.8O80", "nan", "No paths found."])
def test_garbled_slack(tmp_path, bad):
    text = SLACK.read_text().replace("0.9000", bad)
    with pytest.raises(ReportError):
        flowreport.read_slack(write(tmp_path / "slack.rpt", text))


def test_text_before_sections(tmp_path):
    text = "OpenROAD 26Q2\n" + SLACK.read_text()
    with pytest.raises(ReportError, match="before the first section"):
        flowreport.read_slack(write(tmp_path / "slack.rpt", text))


@pytest.mark.parametrize("name", flowreport.ROUTE_METRICS)
def test_missing_route_metric(tmp_path, name):
    text = "\n".join(line for line in ROUTE.read_text().splitlines() if f'"{name}"' not in line)
    text = text.replace(",\n}", "\n}")
    with pytest.raises(ReportError, match=f"no {name}"):
        figures(route=write(tmp_path / "route.json", text))


@pytest.mark.parametrize("value", ['"N/A"', "-1", "2.5", "true", "null"])
def test_metric_not_a_count(tmp_path, value):
    text = FINISH.read_text().replace('"finish__timing__drv__max_slew": 2', f'"finish__timing__drv__max_slew": {value}')
    with pytest.raises(ReportError, match="not a count"):
        figures(finish=write(tmp_path / "finish.json", text))


def test_metrics_not_json(tmp_path):
    with pytest.raises(ReportError, match="not JSON"):
        figures(route=write(tmp_path / "route.json", ROUTE.read_text()[:-10]))


def test_derate_missing(tmp_path):
    text = "\n".join(line for line in SDC.read_text().splitlines() if "-late" not in line)
    with pytest.raises(ReportError, match="no set_timing_derate -late"):
        figures(sdc=write(tmp_path / "final.sdc", text))


def test_derate_wrong(tmp_path):
    with pytest.raises(ReportError, match="-early is 0.9, not 0.95"):
        figures(sdc=write(tmp_path / "final.sdc", SDC.read_text().replace("0.9500", "0.9000")))


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "lahmon.flowreport", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_prints_figures():
    result = run("--slack", SLACK, "--sdc", SDC, "--route", ROUTE, "--finish", FINISH)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 7", "slack_slow_ns = -1.2500", "slack_fast_ns = 0.2544"]


def test_fails_without_figures(tmp_path):
    result = run("--slack", tmp_path / "absent", "--sdc", SDC, "--route", ROUTE, "--finish", FINISH)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("flowreport: ")
