import importlib.util
import shutil
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "offset_samples", Path(__file__).resolve().parent.parent / "benches" / "offset_samples.py")
offset_samples = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_samples)

CASES = Path(__file__).resolve().parent / "cases" / "offset_samples"


def test_known_answer():
    figures = offset_samples.statistics(offset_samples.read_samples(CASES / "good", 5).values())
    assert figures["count"] == 5
    assert figures["mean"] == pytest.approx(1.0)
    assert figures["sigma"] == pytest.approx(22.9047, abs=1e-3)
    assert (figures["low"], figures["high"]) == pytest.approx((-67.714, 69.714), abs=1e-3)
    assert (figures["smallest"], figures["largest"]) == (-31.0, 33.5)
    assert figures["outside"] == 2


def test_main_prints_every_figure(capsys):
    assert offset_samples.main([str(CASES / "good"), "--samples", "5"]) == 0
    out = capsys.readouterr().out
    for line in ("samples = 5", "sigma_mv = 22.905", "mean_plus_3sigma_mv = 69.714", "outside_30mv = 2",
                 "outside +-30 mV"):
        assert line in out


@pytest.mark.parametrize("case, samples, message", [
    ("good", 6, "5 samples, 6 asked"),
    ("absent", 5, "does not exist"),
    ("garbled", 5, "not a number"),
    ("failed", 5, "ngspice reported"),
])
def test_bad_input_fails(case, samples, message, capsys):
    assert offset_samples.main([str(CASES / case), "--samples", str(samples)]) == 1
    assert message in capsys.readouterr().err


def test_missing_log_fails(tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copytree(CASES / "good", run)
    (run / "spec" / "offset" / "tt_sample_2" / "run.log").unlink()
    assert offset_samples.main([str(run), "--samples", "5"]) == 1
    assert "No such file" in capsys.readouterr().err
