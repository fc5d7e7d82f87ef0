import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots.py"
CASE = ROOT / "tests" / "cases" / "plots"
PNGS = ["model_spectrum.png", "model_sndr_level.png", "model_mismatch.png", "integ1_settling.png"]


def plots(*args):
    return subprocess.run([sys.executable, str(PLOTS), *map(str, args)], capture_output=True,
                          text=True, timeout=120)


def test_pngs_from_synthetic_run(tmp_path):
    result = plots(CASE, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in PNGS:
        png = tmp_path / name
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < 100_000


def test_missing_settle_run_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    (run / "spec/settle1/tt_lp_1/settle.txt").unlink()
    result = plots(run, "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "tt_lp_1/settle.txt" in result.stderr
    assert not (tmp_path / "out" / "integ1_settling.png").exists()


def test_missing_array_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    sweep = run / "spec/model/tt/sweep.npz"
    data = dict(np.load(sweep))
    del data["lp"]
    np.savez(sweep, **data)
    result = plots(run, "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "no array lp" in result.stderr


def test_other_corner_is_missing():
    result = plots(CASE, "--corner", "ss_hot", "--out", "/nonexistent")
    assert result.returncode != 0
    assert "ss_hot" in result.stderr


def test_garbled_settle_run_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    (run / "spec/settle1/tt_lp_0/settle.txt").write_text(" time vout p2\n 1e-9 0.1\n")
    result = plots(run, "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "settle.txt, line 2" in result.stderr


def test_truncated_npz_fails_before_drawing(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    sweep = run / "spec/model/tt/sweep.npz"
    sweep.write_bytes(sweep.read_bytes()[:300])
    result = plots(run, "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "sweep.npz: unreadable" in result.stderr
    assert not (tmp_path / "out").exists()
