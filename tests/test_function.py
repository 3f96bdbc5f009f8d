import math

import numpy as np
import pytest

import function
import measure


READY = 75e-9


def synthetic(gain_db=8.0, leak_db=-40.0, wrong_state=None, fail_test=False, power_w=0.05):
    """A run in which every window holds its expected state and the outputs have the given gains."""
    time = np.arange(0, READY + 185e-9, 2.5e-12)
    waves = {name: np.zeros_like(time) for name in function.NAMES}
    waves["v(vddl)"][:] = 1.2
    waves["v(vdd)"][:] = 2.5
    waves["supply_current"][:] = power_w / 2.5
    carrier = np.sin(2 * math.pi * function.CARRIER * time)
    for start, stop, state, source in function.windows(READY):
        inside = (time >= start) & (time < stop)
        if state == wrong_state:
            state = "CMB_P3" if state != "CMB_P3" else "OFF"
        key = next(key for key, name in function.STATES.items() if name == state)
        for column, level in zip(function.CONTROLS, key):
            waves[column][inside] = 1.2 * level
        for port, enabled in function.outputs(state, source).items():
            level = gain_db if enabled else leak_db
            amplitude = function.SOURCE / 2 * 10 ** (level / 20)
            waves[f"v({port})"][inside] = amplitude * carrier[inside]
    waves["v(done)"][:] = 1.2
    waves["v(pass)"][:] = 0.0 if fail_test else 1.2
    return time, waves


def test_clean_run():
    time, waves = synthetic()
    errors, gain, power = function.evaluate(time, waves, READY)
    assert errors == 0
    assert gain == pytest.approx(8.0, abs=0.05)
    assert power == pytest.approx(50.0, rel=0.01)


def test_low_gain_counts_every_enabled_output():
    time, waves = synthetic(gain_db=3.0)
    errors, gain, _ = function.evaluate(time, waves, READY)
    assert gain == pytest.approx(3.0, abs=0.05)
    # DIV_DUAL two outputs, DIV_P2, DIV_P3, and two combiner states in each self-test
    assert errors == 8


def test_leak_above_limit():
    time, waves = synthetic(leak_db=-10.0)
    errors, _, _ = function.evaluate(time, waves, READY)
    assert errors > 0


def test_wrong_state_is_an_error():
    time, waves = synthetic(wrong_state="DIV_P2")
    errors, _, _ = function.evaluate(time, waves, READY)
    assert errors >= 2


def test_failed_self_test():
    time, waves = synthetic(fail_test=True)
    errors, _, _ = function.evaluate(time, waves, READY)
    assert errors == 2


def test_windows_follow_the_ready_time():
    early = function.windows(50e-9)
    late = function.windows(75e-9)
    assert len(early) == len(late) == 18
    assert early[1][2] == "DIV_DUAL" and late[4][2] == "OFF" and late[11][3] == "p3"
    assert early[1][0] == pytest.approx(52.5e-9)
    assert late[4][0] == pytest.approx(107.5e-9)
    assert late[11][0] == pytest.approx(187.5e-9)
    assert function.verdicts(75e-9) == pytest.approx([179e-9, 259e-9])


def test_ready_time_from_file(tmp_path):
    path = tmp_path / "function.timing"
    path.write_text("ready = 5.000000e-08\n")
    assert function.read_ready(path) == pytest.approx(50e-9)


@pytest.mark.parametrize("text", ["", "ready = fast\n", "start = 5e-08\n"])
def test_missing_or_garbled_ready_time_fails(tmp_path, text):
    path = tmp_path / "function.timing"
    path.write_text(text)
    with pytest.raises(ValueError):
        function.read_ready(path)


def test_missing_timing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        function.read_ready(tmp_path / "function.timing")
