import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import compare  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
HEADER = " ".join(compare.MODEL_COLUMNS)


def model_table(tmp_path, gains, frequency=10):
    """Model table with the same gain on every transfer of a state, 30 degrees, unless gains gives a dict."""
    lines = [HEADER]
    for word in compare.WORDS:
        value = gains.get(word, 7.0)
        transfers = value if isinstance(value, dict) else {}
        row = [str(word), str(frequency)]
        for name in ("p2_from_p1", "p1_from_p2", "p3_from_p1", "p1_from_p3"):
            row += [str(transfers.get(name, value if not transfers else 7.0)), "30"]
        lines.append(" ".join(row))
    path = tmp_path / "model_gain.data"
    path.write_text("\n".join(lines) + "\n")
    return path


def whole_log(tmp_path, magnitude=10 ** (7.0 / 20), degrees=30.0, skip=()):
    value = magnitude * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))
    lines = ["ngspice noise", " Reference value :  1.00000e+10"]
    for word in compare.WORDS:
        if word in skip:
            continue
        pairs = " ".join(f"{value.real:.9g} {value.imag:.9g}" for _ in range(4))
        lines.append(f"whole_state {word} {pairs}")
    path = tmp_path / "whole.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def result(model_path, whole_path):
    return compare.compare(compare.read_model(model_path), compare.read_whole(whole_path))


def test_equal_gives_zero(tmp_path):
    gain, phase, _ = result(model_table(tmp_path, {}), whole_log(tmp_path))
    assert gain == pytest.approx(0, abs=1e-6)
    assert phase == pytest.approx(0, abs=1e-6)


def test_factor_of_two_is_six_decibels(tmp_path):
    # transistors at half the model's voltage gain
    gain, _, _ = result(model_table(tmp_path, {}), whole_log(tmp_path, magnitude=10 ** (7.0 / 20) / 2))
    assert gain == pytest.approx(20 * math.log10(2), abs=1e-4)


def test_only_enabled_paths_count(tmp_path):
    # DIV_P2 (word 34): a 9 dB error on P3, which is off there, counts for nothing
    gains = {34: {"p2_from_p1": 7.0, "p3_from_p1": 16.0, "p1_from_p2": 7.0, "p1_from_p3": 7.0}}
    gain, _, _ = result(model_table(tmp_path, gains), whole_log(tmp_path))
    assert gain == pytest.approx(0, abs=1e-6)
    # CMB_P3 (word 5): the enabled path is P3 to P1
    gains = {5: {"p1_from_p3": 7.4, "p2_from_p1": 7.0, "p1_from_p2": 7.0, "p3_from_p1": 7.0}}
    gain, _, worst = result(model_table(tmp_path, gains), whole_log(tmp_path))
    assert gain == pytest.approx(0.4, abs=1e-6)
    assert worst[:2] == (5, "p1_from_p3")


@pytest.mark.parametrize("first, second", [(7.3, 6.6), (6.6, 7.3)])
def test_worst_of_unequal_errors_in_both_orders(tmp_path, first, second):
    # +0.3 dB in one state and -0.4 dB in another: the worst is 0.4 whichever comes first
    gain, _, _ = result(model_table(tmp_path, {43: first, 23: second}), whole_log(tmp_path))
    assert gain == pytest.approx(0.4, abs=1e-6)


def test_phase_wraps(tmp_path):
    # 179 against -179 degrees is 2 degrees apart, not 358
    lines = [HEADER] + [f"{word} 10 7 179 7 179 7 179 7 179" for word in compare.WORDS]
    model = tmp_path / "model_gain.data"
    model.write_text("\n".join(lines) + "\n")
    _, phase, _ = result(model, whole_log(tmp_path, degrees=-179.0))
    assert phase == pytest.approx(2.0, abs=1e-6)


def test_missing_state_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no state 18"):
        result(model_table(tmp_path, {}), whole_log(tmp_path, skip=(18,)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="cannot read"):
        result(tmp_path / "absent.data", whole_log(tmp_path))


def test_garbled_model_fails():
    with pytest.raises(compare.CompareError, match="unreadable"):
        compare.read_model(CASES / "model_gain_garbled.data")


def test_garbled_whole_fails(tmp_path):
    path = tmp_path / "whole.log"
    path.write_text("whole_state 43 1.0 0.5 nan 0 1 0 1 0\n")
    with pytest.raises(compare.CompareError):
        compare.read_whole(path)


def test_other_frequencies_are_left_out(tmp_path):
    model = model_table(tmp_path, {}, frequency=12)
    with pytest.raises(compare.CompareError, match="model has no state"):
        result(model, whole_log(tmp_path))
