import json
from pathlib import Path

import pytest

from lahmon import blocks, loop, model_bench

CASES = Path(__file__).resolve().parent / "cases"


def bench_with(monkeypatch, tmp_path, comp):
    figures = json.loads((CASES / "blocks_tt.json").read_text())
    figures["comp"] = comp
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(blocks, "measure", lambda folder, timings: figures)
    monkeypatch.setattr(blocks, "report", lambda figures: None)
    return figures


def test_bench_refuses_what_the_loop_command_refuses(monkeypatch, tmp_path):
    figures = bench_with(monkeypatch, tmp_path, {"offset_v": 0.0, "hysteresis_v": -0.3e-3})
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(loop.BlocksError, match="hysteresis_v") as command:
        loop.load(path)
    with pytest.raises(loop.BlocksError) as bench:
        model_bench.main()
    assert str(bench.value) == str(command.value)


def test_bench_runs_the_checked_figures(monkeypatch, tmp_path):
    bench_with(monkeypatch, tmp_path, {"offset_v": 0.0, "hysteresis_v": 0.0})
    seen = {}
    monkeypatch.setattr(loop, "measure", lambda figures: seen.setdefault("figures", figures) and {"sndr_db": 80.0})
    monkeypatch.setattr(loop, "step_error", lambda figures: 0.0)
    model_bench.main()
    assert seen["figures"]["comp"]["hysteresis_v"] == 0.0
    assert isinstance(seen["figures"]["rin1_ohm"], float)
    assert "corner" in seen["figures"]
