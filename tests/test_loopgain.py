# ----------------------------------------------------------------------------
# test_loopgain.py   phase margin script against analytic loops
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), os.pardir, "bench", "loopgain.py")
spec = importlib.util.spec_from_file_location("loopgain", SCRIPT)
loopgain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loopgain)


# ---- analytic loops ------------------------------------------------------------

def poles_loop(freq, dc_gain, poles):
    gain = dc_gain * np.ones(len(freq), dtype=complex)
    for pole in poles:
        gain = gain / (1 + 1j * np.asarray(freq) / pole)
    return gain


def exact_margin(dc_gain, poles):
    """Unity frequency by bisection on |T| and phase margin from the pole angles."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = dc_gain / math.prod(math.hypot(1, middle / pole) for pole in poles)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    unity = math.sqrt(low * high)
    phase = -sum(math.degrees(math.atan(unity / pole)) for pole in poles)
    return 180 + phase, unity


def sweep(points_per_decade=40, start=1e2, stop=1e10):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(decades * points_per_decade) + 1)


def write_loop(path, freq, gain):
    with open(path, "w") as data:
        for f, g in zip(freq, gain):
            data.write(f" {f:.8e}  {g.real:.8e} {g.imag:.8e} \n")


def run_script(folder, bench):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, bench], env=environment,
                          capture_output=True, text=True)


# ---- phase margin --------------------------------------------------------------

TWO_POLE = (1000.0, (1e4, 2e7))


def test_two_pole_margin():
    freq = sweep()
    margin, unity = loopgain.phase_margin(freq, poles_loop(freq, *TWO_POLE))
    expected, expected_unity = exact_margin(*TWO_POLE)
    assert 55 < expected < 70
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_tolerance_resolves_factor_two():
    # the 0.2 degree tolerance above is far finer than a factor of 2 in gain or
    # in the frequency of the second pole
    nominal, _ = exact_margin(*TWO_POLE)
    doubled_gain, _ = exact_margin(2 * TWO_POLE[0], TWO_POLE[1])
    doubled_pole, _ = exact_margin(TWO_POLE[0], (TWO_POLE[1][0], 2 * TWO_POLE[1][1]))
    assert abs(doubled_gain - nominal) > 5
    assert abs(doubled_pole - nominal) > 5

    freq = sweep()
    margin, _ = loopgain.phase_margin(freq, poles_loop(freq, 2 * TWO_POLE[0], TWO_POLE[1]))
    assert margin == pytest.approx(doubled_gain, abs=0.2)


def test_both_frequency_orders():
    freq = sweep()
    gain = poles_loop(freq, *TWO_POLE)
    upward = loopgain.phase_margin(freq, gain)
    downward = loopgain.phase_margin(freq[::-1], gain[::-1])
    assert downward[0] == pytest.approx(upward[0], abs=1e-9)
    assert downward[1] == pytest.approx(upward[1], rel=1e-9)


def test_phase_past_minus_180_is_unwrapped():
    # three poles put the crossing beyond -180 degrees, a negative margin
    loop = (1000.0, (1e4, 3e6, 5e6))
    freq = sweep()
    margin, _ = loopgain.phase_margin(freq, poles_loop(freq, *loop))
    expected, _ = exact_margin(*loop)
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.3)


def test_swapped_sign_fails():
    freq = sweep()
    with pytest.raises(loopgain.LoopGainError, match="negative feedback"):
        loopgain.phase_margin(freq, -poles_loop(freq, *TWO_POLE))


def test_gain_below_one_fails():
    freq = sweep()
    with pytest.raises(loopgain.LoopGainError, match="below 1"):
        loopgain.phase_margin(freq, poles_loop(freq, 0.5, (1e6,)))


def test_no_crossing_fails():
    freq = sweep(stop=1e5)
    with pytest.raises(loopgain.LoopGainError, match="no unity-gain crossing"):
        loopgain.phase_margin(freq, poles_loop(freq, 1000.0, (1e7,)))


# ---- files and command line ------------------------------------------------------

# one analytic loop for each file of the vbuf bench, each with its own margin
VBUF_LOOPS = {
    "vbuf_on.dat":    (1000.0, (1e4, 2e7)),
    "vbuf_off.dat":   (1000.0, (1e4, 1e8)),
    "vbuf_front.dat": (500.0, (1e4, 2e7)),
    "vbuf_back.dat":  (2000.0, (1e4, 5e7)),
}

CLEAN_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def write_bench(folder, log=CLEAN_LOG):
    freq = sweep()
    for name, loop in VBUF_LOOPS.items():
        # written from the top down, as the script must sort them
        write_loop(folder / name, freq[::-1], poles_loop(freq, *loop)[::-1])
    if log is not None:
        (folder / "run.log").write_text(log)


def test_script_prints_each_margin(tmp_path):
    write_bench(tmp_path)
    result = run_script(tmp_path, "vbuf")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.split("\n")
    values = [float(line.split("=")[1]) for line in lines if line.startswith("pm_deg = ")]
    assert len(values) == len(VBUF_LOOPS)
    for value, loop in zip(values, VBUF_LOOPS.values()):
        assert value == pytest.approx(exact_margin(*loop)[0], abs=0.2)


@pytest.mark.parametrize("bench, name", [("vbuf", "vbuf_front.dat"), ("bias", "bias_vcd.dat")])
def test_missing_file_fails(tmp_path, bench, name):
    (write_bench if bench == "vbuf" else write_bias_bench)(tmp_path)
    (tmp_path / name).unlink()
    result = run_script(tmp_path, bench)
    assert result.returncode != 0
    assert name in result.stderr
    assert "pm_deg" not in result.stdout


def test_unknown_bench_fails(tmp_path):
    write_bench(tmp_path)
    result = run_script(tmp_path, "follower")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


@pytest.mark.parametrize("text", [
    "1e3 1.0 0.0\n1e4 abc 0.0\n1e5 0.1 0.0\n",
    "1e3 1.0\n1e4 0.5\n1e5 0.1\n",
    "1e3 10 0\n1e4 nan 0\n1e5 0.1 0\n",
    "",
])
def test_garbled_file_fails(tmp_path, text):
    write_bench(tmp_path)
    (tmp_path / "vbuf_back.dat").write_text(text)
    result = run_script(tmp_path, "vbuf")
    assert result.returncode != 0
    assert result.stderr
    assert "pm_deg" not in result.stdout


def test_swapped_sign_file_fails(tmp_path):
    write_bench(tmp_path)
    freq = sweep()
    write_loop(tmp_path / "vbuf_off.dat", freq, -poles_loop(freq, *TWO_POLE))
    result = run_script(tmp_path, "vbuf")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


# ---- operating point ---------------------------------------------------------------

def test_transient_fallback_fails(tmp_path):
    log = CLEAN_LOG + ("Warning: source stepping failed\nNote: Transient op started\n"
                       "Note: Transient op finished successfully\n")
    write_bench(tmp_path, log=log)
    result = run_script(tmp_path, "vbuf")
    assert result.returncode != 0
    assert "transient fallback" in result.stderr
    assert "pm_deg" not in result.stdout


def test_missing_log_fails(tmp_path):
    write_bench(tmp_path, log=None)
    result = run_script(tmp_path, "vbuf")
    assert result.returncode != 0
    assert "run.log" in result.stderr
    assert "pm_deg" not in result.stdout


# ---- bias bench: one figure for each buffer -----------------------------------------

# unequal margins, so that a swapped file or figure name shows
BIAS_LOOPS = {
    "bias_vbn.dat": ("vbn_pm_deg", (1000.0, (1e4, 2e7))),
    "bias_vcn.dat": ("vcn_pm_deg", (1000.0, (1e4, 5e6))),
    "bias_vcd.dat": ("vcd_pm_deg", (300.0, (1e4, 3e7))),
    "bias_vcp.dat": ("vcp_pm_deg", (2000.0, (1e4, 1e8))),
}


def write_bias_bench(folder):
    freq = sweep()
    for name, (_, loop) in BIAS_LOOPS.items():
        write_loop(folder / name, freq, poles_loop(freq, *loop))
    (folder / "run.log").write_text(CLEAN_LOG)


def test_bias_prints_each_buffer_under_its_name(tmp_path):
    write_bias_bench(tmp_path)
    result = run_script(tmp_path, "bias")
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    assert sorted(values) == sorted(figure for figure, _ in BIAS_LOOPS.values())
    for figure, loop in BIAS_LOOPS.values():
        assert float(values[figure]) == pytest.approx(exact_margin(*loop)[0], abs=0.2)
