# ----------------------------------------------------------------------------
# test_stretch_spread.py   stretch factor bands from sample logs
# ----------------------------------------------------------------------------

import importlib.util
import os
import statistics

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), os.pardir, "bench", "stretch_spread.py")
spec = importlib.util.spec_from_file_location("stretch_spread", SCRIPT)
spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spread)


def write_logs(folder, fronts, backs):
    for k, (front, back) in enumerate(zip(fronts, backs), 1):
        run = folder / f"tt_sample_{k}"
        run.mkdir()
        (run / "run.log").write_text(f"sf = {front}\nsf = {back}\n"
                                     f"sf_front = {front}\nsf_back = {back}\n")


def test_bands_of_each_factor(tmp_path):
    fronts = [31.0 + 0.01 * k for k in range(20)]
    backs = [33.0 - 0.02 * k for k in range(20)]
    write_logs(tmp_path, fronts, backs)
    rows = spread.bands(tmp_path)
    for (name, mean, sigma, low, high), values in zip(rows, (fronts, backs)):
        assert mean == pytest.approx(statistics.fmean(values))
        assert sigma == pytest.approx(statistics.stdev(values))
        assert low == pytest.approx(mean - 3 * sigma)
        assert high == pytest.approx(mean + 3 * sigma)
    assert [row[0] for row in rows] == ["sf_front", "sf_back"]


def test_missing_sample_fails(tmp_path):
    write_logs(tmp_path, [32.0] * 19, [32.0] * 19)
    with pytest.raises(ValueError):
        spread.bands(tmp_path)


def test_factor_missing_from_a_log_fails(tmp_path):
    write_logs(tmp_path, [32.0] * 20, [32.0] * 20)
    (tmp_path / "tt_sample_7" / "run.log").write_text("sf = 32.0\nsf_front = 32.0\n")
    with pytest.raises(ValueError):
        spread.bands(tmp_path)
