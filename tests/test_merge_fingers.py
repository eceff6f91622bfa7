# ----------------------------------------------------------------------------
# test_merge_fingers.py   merging the extracted core's parallel fingers
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"

spec = importlib.util.spec_from_file_location(
    "merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def merged():
    text, _, devices, dropped = merge_fingers.merge(CASE.read_text().splitlines(True))
    lines = {line.split()[0]: line.split() for line in text if line.startswith("X")}
    return text, lines, devices, dropped


def params(fields):
    return dict(field.split("=", 1) for field in fields[6:] if "=" in field)


def test_parallel_fingers_become_one_device():
    _, lines, devices, dropped = merged()
    assert devices == 3 and dropped == 1
    assert "X1" not in lines and "X4" not in lines
    assert params(lines["X0"])["m"] == "2"


def test_reversed_finger_adds_its_source_to_the_drain():
    _, lines, _, _ = merged()
    p = params(lines["X0"])
    assert lines["X0"][1:5] == ["a", "g", "vss", "vss"]
    assert merge_fingers.value(p["ad"]) == pytest.approx(0.38e-12)
    assert merge_fingers.value(p["as"]) == pytest.approx(0.68e-12)


def test_other_width_stays_apart():
    _, lines, _, _ = merged()
    assert "m" not in params(lines["X2"])


def test_zero_source_area_takes_the_kit_formula():
    _, lines, _, _ = merged()
    p = params(lines["X3"])
    # X3: as=0, so the kit gives 20u x 0.34u to both sides; X4 keeps its own
    assert merge_fingers.value(p["as"]) == pytest.approx((6.8e-12 + 0.2e-12) / 2)
    assert merge_fingers.value(p["ad"]) == pytest.approx(6.8e-12)
    assert merge_fingers.value(p["ps"]) == pytest.approx((40.68e-6 + 1e-6) / 2)


def test_other_lines_unchanged():
    text, _, _, _ = merged()
    assert "C0 a vss 1.5e-15\n" in text
    assert "X6 a b cap_cmim w=7u l=7u\n" in text
    assert text[0].startswith("* merge_fingers.spice")


def test_finger_with_multiplier_is_refused():
    line = "X9 a g vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=2\n"
    with pytest.raises(ValueError):
        merge_fingers.merge([line])
