# ----------------------------------------------------------------------------
# test_error_split.py   tests of the main-bench error split
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("error_split", ROOT / "bench" / "error_split.py")
error_split = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(error_split)

B1 = 1.0e-6
SLOT = 500e-9
STEP = 2e-12


def synthetic(sf, dn_extra=None):
    """Probes of an ideal converter with stretch factor sf. dn_extra maps a
    conversion to extra length of its front window."""
    dn_extra = dn_extra or {}
    time = np.arange(0.0, B1 + 7 * SLOT, STEP)
    waves = {name: np.zeros_like(time) for name in error_split.NAMES}
    waves["clkb"] = np.where((time % 4e-9) < 2e-9, 1.2, 0.0)
    for k, (phase, length, _) in error_split.CONVERSIONS.items():
        base = B1 + (k - 1) * SLOT
        start = base + phase
        stop = start + length
        edges = np.arange(0.0, stop + 12e-9, 4e-9)
        front_end = edges[edges > start][1] + dn_extra.get(k, 0.0)
        back_end = edges[edges > stop][0]
        ramp = back_end + 0.1e-9
        windows = (front_end - start) - (back_end - stop)
        cross = ramp + sf * windows + 2e-9
        slot = (time >= base) & (time < base + SLOT)
        t = time[slot]
        waves["start"][slot] = np.where((t >= start) & (t < start + 2e-9), 1.2, 0.0)
        waves["stop"][slot] = np.where((t >= stop) & (t < stop + 2e-9), 1.2, 0.0)
        waves["dn_en"][slot] = np.where((t >= start) & (t < front_end), 1.2, 0.0)
        waves["up_en"][slot] = np.where((t >= stop) & (t < back_end), 1.2, 0.0)
        waves["st_en"][slot] = np.where((t >= ramp) & (t < cross + 10e-9), 1.2, 0.0)
        waves["cst"][slot] = (cross - t) * 1e7
        waves["pap"][slot] = (cross + 4e-9 - t) * 1e7
    return time, waves


def run(time, waves, sf, codes):
    base = {k: B1 + (k - 1) * SLOT for k in error_split.CONVERSIONS}
    rows = error_split.split(time, waves, base, codes, sf, 0.6)
    return {k: rest for k, *rest in rows}


IDEAL = {k: c for k, (_, _, c) in error_split.CONVERSIONS.items()}


def test_ideal_converter_splits_to_zero():
    time, waves = synthetic(32.0)
    for total, stretch, skew, charge, quant in run(time, waves, 32.0, IDEAL).values():
        assert total == 0
        assert abs(stretch) < 1e-9 and abs(skew) < 0.05 and abs(charge) < 0.05
        assert abs(quant) < 0.1


def test_stretch_factor_share_follows_residual():
    time, waves = synthetic(33.0)
    rows = run(time, waves, 33.0, IDEAL)
    ref_res = error_split.CONVERSIONS[1][1] % 4e-9
    # conversion 3: residual 7.625 ns against 4.125 ns for the offset
    assert rows[3][1] == pytest.approx((33 / 32 - 1) * 3.5e-9 / 0.125e-9, abs=0.05)
    # conversion 6 has the smaller residual (1.5 ns), so its share is negative
    assert rows[6][1] < 0 < rows[3][1]
    assert ref_res > 0


def test_window_skew_has_sign_and_size():
    time, waves = synthetic(32.0, {3: 0.25e-9})
    rows = run(time, waves, 32.0, IDEAL)
    assert rows[3][2] == pytest.approx(2.0, abs=0.05)
    assert abs(rows[3][3]) < 0.05
    time, waves = synthetic(32.0, {1: 0.25e-9})
    rows = run(time, waves, 32.0, IDEAL)
    assert rows[3][2] == pytest.approx(-2.0, abs=0.05)


def test_garbled_probe_file_fails(tmp_path):
    bad = tmp_path / "probes.dat"
    bad.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(SystemExit):
        error_split.load(bad)


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(OSError):
        error_split.load(tmp_path / "none.dat")
