import json
import os

import pytest

from lahmon import runtime


def run_folder(path, start, seconds, command=False):
    path.mkdir(parents=True)
    first, log = ("command.log.cmd", "command.log") if command else ("run.sp", "run.log")
    (path / first).write_text("* deck\n")
    (path / log).write_text("log\n")
    if command:   # a command bench's own decks lie beside its log
        (path / "offset.sp").write_text("* own deck\n")
    os.utime(path / first, (start, start))
    os.utime(path / log, (start + seconds, start + seconds))


def report(folder, name, checks):
    folder.mkdir(parents=True, exist_ok=True)
    body = {check: {"status": "pass", "seconds": seconds, "items": []} for check, seconds in checks.items()}
    (folder / "report.json").write_text(json.dumps({"name": name, "checks": body}))


def test_known_times(tmp_path):
    report(tmp_path / "a", "a", {"drc": 30.0, "spec": 600.0})
    run_folder(tmp_path / "a/spec/slow/tt", 1000, 240)
    run_folder(tmp_path / "a/spec/slow/ss_cold", 1000, 120)
    run_folder(tmp_path / "a/spec/fast/tt/sample_1", 1000, 6)
    run_folder(tmp_path / "a/spec/cmd/tt", 1000, 60, command=True)
    [(name, checks, runs)] = runtime.collect(tmp_path)
    assert name == "a" and checks == {"drc": 30.0, "spec": 600.0}
    assert sorted(runs["slow"]) == [120, 240]
    assert runs["fast"] == [6]
    assert runs["cmd"] == [60]
    text = runtime.rst(runtime.collect(tmp_path), "x")
    # slow first: 6.0 core minutes, longest 4.0; then fast; total 6.1
    assert text.index("- slow") < text.index("- cmd") < text.index("- fast")
    assert "     - 6.0\n     - 4.0" in text
    assert "   * - all\n     - \n     - \n     - 7.1" in text


def test_log_older_than_deck_fails(tmp_path):
    report(tmp_path / "a", "a", {"spec": 10.0})
    run_folder(tmp_path / "a/spec/b/tt", 1000, -5)
    with pytest.raises(runtime.TimingError, match="older"):
        runtime.collect(tmp_path)


def test_missing_log_fails(tmp_path):
    report(tmp_path / "a", "a", {"spec": 10.0})
    run_folder(tmp_path / "a/spec/b/tt", 1000, 5)
    (tmp_path / "a/spec/b/tt/run.log").unlink()
    with pytest.raises(runtime.TimingError, match="no run.log"):
        runtime.collect(tmp_path)


def test_missing_command_log_fails(tmp_path):
    report(tmp_path / "a", "a", {"spec": 10.0})
    run_folder(tmp_path / "a/spec/b/tt", 1000, 5, command=True)
    (tmp_path / "a/spec/b/tt/command.log").unlink()
    with pytest.raises(runtime.TimingError, match="no command.log"):
        runtime.collect(tmp_path)


def test_spec_without_runs_fails(tmp_path):
    report(tmp_path / "a", "a", {"spec": 10.0})
    with pytest.raises(runtime.TimingError, match="no run folder"):
        runtime.collect(tmp_path)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"name": "a"}),
                                  json.dumps({"name": "a", "checks": {"drc": {"status": "pass"}}}),
                                  json.dumps({"name": "a", "checks": {"drc": {"seconds": "3"}}})])
def test_garbled_report_fails(tmp_path, text):
    (tmp_path / "a").mkdir()
    (tmp_path / "a/report.json").write_text(text)
    with pytest.raises(runtime.TimingError):
        runtime.collect(tmp_path)


def test_no_reports_fails(tmp_path, capsys):
    assert runtime.main([str(tmp_path)]) == 1
    assert "no */report.json" in capsys.readouterr().err
