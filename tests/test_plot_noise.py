"""Tests of docs/plot_noise.py: from a model bench's two files it plots and prints the integrated
jitter that onilck.model.jitter gives for them; a missing file, key or garbled array fails."""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from onilck import model

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "docs" / "plot_noise.py"


def write_run(folder: Path, noise=None, record=None):
    folder.mkdir(parents=True, exist_ok=True)
    f = np.logspace(3, 8, 200)
    if noise is None:
        noise = {"f": f.tolist(), "l_osc": (1e-2 / f ** 2).tolist(), "l_pulse": np.full(f.size, 1e-13).tolist(),
                 "l_buf": np.full(f.size, 4e-15).tolist()}
    if record is None:
        record = {"corner": "typical", "lock": {"beta": 0.4}, "closed_loop": {"bank": 36, "code": 113.2}}
    (folder / "noise.json").write_text(json.dumps(noise))
    (folder / "model_params.json").write_text(json.dumps({"params": {}, "record": record}))
    return f, noise


def run(folder, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--run", "test run", "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)


def test_plot_prints_the_model_jitter(tmp_path):
    f, noise = write_run(tmp_path / "run")
    got = run(tmp_path / "run", tmp_path / "pn.png")
    assert got.returncode == 0, got.stderr
    want = model.jitter(0.4, f, noise["l_pulse"], noise["l_osc"], noise["l_buf"])["total_s"] * 1e15
    assert f"total {want:.1f} fs rms" in got.stdout
    assert (tmp_path / "pn.png").stat().st_size > 1000


def test_missing_or_garbled_inputs_fail(tmp_path):
    assert run(tmp_path / "none", tmp_path / "a.png").returncode != 0
    f, noise = write_run(tmp_path / "short")
    noise["l_buf"] = noise["l_buf"][:-3]
    write_run(tmp_path / "short", noise=noise)
    assert run(tmp_path / "short", tmp_path / "b.png").returncode != 0
    noise = dict(noise, l_buf=[float("nan")] * len(noise["f"]))
    write_run(tmp_path / "nan", noise=noise)
    assert run(tmp_path / "nan", tmp_path / "c.png").returncode != 0
    write_run(tmp_path / "nobeta", record={"corner": "typical", "closed_loop": {"bank": 1, "code": 2.0}})
    assert run(tmp_path / "nobeta", tmp_path / "d.png").returncode != 0
