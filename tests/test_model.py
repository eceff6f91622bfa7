# ----------------------------------------------------------------------------
# test_model.py   real-number model and its bench's arithmetic
# ----------------------------------------------------------------------------

import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
mb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mb)


# ---- window plane and tables ---------------------------------------------------

def synthetic_cases(a=0.0375, b=0.039, v0=0.84, extra=None):
    extra = extra or {}
    cases = []
    for tf in (4, 6, 8):
        for tb in (0, 1, 2, 3, 4):
            cases.append((tf, tb, 2, v0 - a * tf + b * tb))
    for tf in (4, 6, 8):
        for tb in (3, 4):
            cases.append((tf, tb, 1, v0 - a * tf + b * tb + extra.get((tf, tb, 1), 0.0)))
    for tf, tb in ((4, 0), (6, 0), (6, 2), (8, 0), (8, 2), (8, 4)):
        cases.append((tf, tb, 0, v0 - a * tf + b * tb + extra.get((tf, tb, 0), 0.0)))
    return cases


def test_kind_of():
    assert mb.kind_of(2.0, 0) == 2
    assert mb.kind_of(3.0, 1) == 1
    assert mb.kind_of(1.0, 1) == 0
    assert mb.kind_of(4.0, 2) == 0


def test_window_plane_gain_and_overlap():
    lsb_v = 0.039 * 0.125
    extra = {(6, 2, 0): -0.8 * lsb_v, (8, 4, 1): +0.3 * lsb_v}
    plane = mb.window_plane(synthetic_cases(extra=extra))
    assert plane["a"] == pytest.approx(0.0375)
    assert plane["b"] == pytest.approx(0.039)
    assert (plane["b"] / plane["a"] - 1) * 100 == pytest.approx(4.0)
    dev = {(f, b, k): d for f, b, k, d in zip(plane["tf"], plane["tb"], plane["kind"], plane["dev"])}
    assert dev[(6, 2, 2)] == pytest.approx(-0.8)
    assert dev[(8, 4, 1)] == pytest.approx(0.3)
    assert abs(dev[(4, 0, 0)]) < 1e-9


def test_window_plane_slopes_swapped():
    plane = mb.window_plane(synthetic_cases(a=0.039, b=0.0375))
    assert (plane["b"] / plane["a"] - 1) * 100 == pytest.approx(-3.846, abs=1e-3)


def test_tables_padding_row_from_separate_windows():
    plane = mb.window_plane(synthetic_cases(extra={(4, 3, 1): 0.001}))
    apart, padding, front = mb.tables(plane)
    assert padding[1] == [2.0, 3.0, 4.0]
    assert padding[2][0][0] == (1, pytest.approx(0.0, abs=1e-12))
    assert padding[2][0][1] == (1, pytest.approx(0.001))
    # stop inside the front fine time: only tb <= tf - 4 is filled
    assert front[0] == [4.0, 6.0, 8.0] and front[1] == [0.0, 2.0, 4.0]
    assert [[flag for flag, _ in row] for row in front[2]] == [[1, 0, 0], [1, 1, 0], [1, 1, 1]]


# ---- deck logs -----------------------------------------------------------------

def window_log(cases):
    return "\n".join(f"case {j}: tf {c[0]} ns, tb {c[1]} ns, k {c[2]}, cf {c[3]} V"
                     for j, c in enumerate(cases, 1))


def test_window_cases_read():
    cases = synthetic_cases()
    assert mb.window_cases(window_log(cases)) == [tuple(float(x) for x in c) for c in cases]


def test_window_cases_missing_fails():
    with pytest.raises(mb.BenchError):
        mb.window_cases(window_log(synthetic_cases()[:-1]))


def test_window_cases_garbled_fails():
    text = window_log(synthetic_cases()).replace("cf 0.69", "cf 0.6.9", 1)
    with pytest.raises(mb.BenchError):
        mb.window_cases(text.replace(", cf 0.", ", cf x0.", 1))


def test_figures_missing_and_garbled():
    assert mb.figures("sf = 31.9\nramp_v0 = 0.84\n", ["sf", "ramp_v0"], "stretch") == {"sf": 31.9, "ramp_v0": 0.84}
    with pytest.raises(mb.BenchError):
        mb.figures("sf = 31.9\n", ["sf", "ramp_v0"], "stretch")
    with pytest.raises(mb.BenchError):
        mb.figures("sf = 3x1.9\nramp_v0 = 0.84\n", ["sf", "ramp_v0"], "stretch")


# ---- code density ------------------------------------------------------------------

@pytest.mark.parametrize("wide_first", [True, False])
def test_code_density_one_wide_code(wide_first):
    hits = [4] * 40
    wide, narrow = (10, 30) if wide_first else (30, 10)
    hits[wide] = 6
    hits[narrow] = 2
    codes = np.repeat(np.arange(100, 140), hits)
    dnl, inl, lo = mb.code_density(codes, margin=0)
    assert lo == 100
    assert dnl[wide] == pytest.approx(0.5)
    assert dnl[narrow] == pytest.approx(-0.5)
    assert dnl.max() == pytest.approx(0.5) and dnl.min() == pytest.approx(-0.5)
    # INL rises by half a code after the wide one and falls back after the narrow one
    assert inl[wide] == pytest.approx(0.25 if wide_first else -0.25)
    assert inl[(wide + narrow) // 2] == pytest.approx(0.5 if wide_first else -0.5)
    assert inl[-1] == pytest.approx(0.0)


def test_code_density_empty_fails():
    with pytest.raises(mb.BenchError):
        mb.code_density([])


def test_counting_noise_and_grid():
    assert mb.counting_noise(1 / 16, 0.0) == pytest.approx(1 / 16 / np.sqrt(6))
    step = mb.grid_step(0.09)
    assert mb.counting_noise(step, 0.09) <= mb.COUNTING_TARGET
    assert mb.counting_noise(step * 1.5, 0.09) > mb.COUNTING_TARGET


def test_conversion_error_and_slope():
    results = np.array([[40, 1, 0, 0, 0, 0], [41, 1, 0, 0, 0, 0], [0, 0, 1, 0, 0, 0]], float)
    err = mb.conversion_error([5.0, 5.0, 3.0], results, 0.0)
    assert list(err) == [0.0, 1.0]
    assert mb.fit_slope([0.5, 2.5, 5.0], [16.0, 80.0, 160.0]) == pytest.approx(32.0)
    assert mb.fit_slope([5.0, 2.5, 0.5], [160.0, 80.0, 16.0]) == pytest.approx(32.0)


def test_shortest_offset():
    t = np.array([4.125, 4.25, 4.375])
    results = np.array([[33, 1, 0, 0, 0, 0], [34, 1, 0, 0, 0, 0], [36, 1, 0, 0, 0, 0]], float)
    assert mb.shortest_offset(t, results) == 0.0
    results[0, 1], results[0, 2] = 0, 1
    assert mb.shortest_offset(t, results) == 0.0
    results[1, 0] = 36
    assert mb.shortest_offset(t, results) == 2.0
    results[1:, 1] = 0
    with pytest.raises(mb.BenchError):
        mb.shortest_offset(t, results)


# ---- the model with the logic ---------------------------------------------------------

def run(tmp_path, params, phases, intervals, quiet=True):
    stim = tmp_path / "run.stim"
    mb.write_stimulus(stim, phases, intervals)
    return mb.run_model(params, stim, tmp_path / "run.out", quiet)


def density(tmp_path, params):
    t = np.arange(mb.PERIOD, 1000.0, mb.LSB / 8)
    res, _ = run(tmp_path, params, mb.golden_phases(t.size), t)
    return mb.code_density(res[res[:, 1] == 1, 0])


def test_ideal_model_is_linear(tmp_path):
    dnl, inl, _ = density(tmp_path, CASES / "ideal.params")
    assert np.abs(dnl).max() <= 0.05
    assert np.abs(inl).max() <= 0.05


def ramp_times(tmp_path, params, cases):
    res, _ = run(tmp_path, params, *mb.stretch_stimulus(cases))
    return res[:, 4]


def stretch_factor(tmp_path, params, cases):
    times = ramp_times(tmp_path, params, cases)
    return mb.fit_slope([tff - tfb for tff, tfb in cases], times)


def test_ideal_model_stretch_factors(tmp_path):
    times = ramp_times(tmp_path, CASES / "ideal.params", mb.STRETCH_CASES)
    front, back = mb.stretch_factors(times)
    assert front == pytest.approx(32.0, abs=0.01)
    assert back == pytest.approx(32.0, abs=0.01)


def test_back_window_gain_moves_back_factor_alone(tmp_path):
    """A back window that delivers 4 % more charge per ns raises the back
    factor by 4 % and leaves the front factor at 32."""
    params = tmp_path / "gain.params"
    text = (CASES / "ideal.params").read_text()
    params.write_text(text.replace("back_slope   0.0375", "back_slope   0.039"))
    front, back = mb.stretch_factors(ramp_times(tmp_path, params, mb.STRETCH_CASES))
    assert front == pytest.approx(32.0, abs=0.01)
    assert back == pytest.approx(32.0 * 1.04, abs=0.02)


# the front fine time alone moves, so the factor is the down current's
FRONT_CASES = ((4.5, 1.0), (5.5, 1.0), (6.5, 1.0), (7.5, 1.0))


def test_seven_eighths_down_current(tmp_path):
    """The front window's slope sets the factor over the front fine time.
    The logic's count then leaves a start-phase offset of (1 - 7/8) tf in
    place of missing codes: one interval reads over 4 codes as the start
    moves over a period, and one code with the ideal slopes."""
    params = tmp_path / "seven.params"
    text = (CASES / "ideal.params").read_text()
    params.write_text(text.replace("front_slope  0.0375", "front_slope  0.0328125"))
    assert stretch_factor(tmp_path, params, FRONT_CASES) == pytest.approx(28.0, abs=0.01)
    phases = (np.arange(64) + 0.5) / 64 * mb.PERIOD
    res, _ = run(tmp_path, params, phases, np.full(64, 60.0))
    assert res[:, 0].max() - res[:, 0].min() == 3
    res, _ = run(tmp_path, CASES / "ideal.params", phases, np.full(64, 60.0))
    assert res[:, 0].max() == res[:, 0].min()


@pytest.mark.parametrize("case", ["missing", "garbled", "key_missing", "unknown_key"])
def test_bad_parameter_file_fails(tmp_path, case):
    text = (CASES / "ideal.params").read_text()
    params = tmp_path / "bad.params"
    if case == "garbled":
        params.write_text(text.replace("ramp_slope   0.00117187", "ramp_slope   fast"))
    elif case == "key_missing":
        params.write_text(text.replace("noise_v      0.0\n", ""))
    elif case == "unknown_key":
        params.write_text(text + "gain 2\n")
    stim = tmp_path / "run.stim"
    mb.write_stimulus(stim, [1.0], [60.0])
    proc = subprocess.run([str(mb.HARNESS), f"+model_params={params}", f"+stimulus={stim}",
                           f"+results={tmp_path / 'run.out'}"], capture_output=True, text=True)
    assert proc.returncode != 0
    with pytest.raises(mb.BenchError):
        mb.run_model(params, stim, tmp_path / "run.out")
