import math

import numpy as np
import pytest

import function
import measure


def synthetic(gain_db=8.0, leak_db=-40.0, wrong_state=None, fail_test=False, power_w=0.05):
    """A run in which every window holds its expected state and the outputs have the given gains."""
    time = np.arange(0, 260e-9, 2.5e-12)
    waves = {name: np.zeros_like(time) for name in function.NAMES}
    waves["v(vddl)"][:] = 1.2
    waves["v(vdd)"][:] = 2.5
    waves["supply_current"][:] = power_w / 2.5
    carrier = np.sin(2 * math.pi * function.CARRIER * time)
    for start, stop, state, source in function.WINDOWS:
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
    errors, gain, power = function.evaluate(time, waves)
    assert errors == 0
    assert gain == pytest.approx(8.0, abs=0.05)
    assert power == pytest.approx(50.0, rel=0.01)


def test_low_gain_counts_every_enabled_output():
    time, waves = synthetic(gain_db=3.0)
    errors, gain, _ = function.evaluate(time, waves)
    assert gain == pytest.approx(3.0, abs=0.05)
    # DIV_DUAL two outputs, DIV_P2, DIV_P3, and two combiner states in each self-test
    assert errors == 8


def test_leak_above_limit():
    time, waves = synthetic(leak_db=-10.0)
    errors, _, _ = function.evaluate(time, waves)
    assert errors > 0


def test_wrong_state_is_an_error():
    time, waves = synthetic(wrong_state="DIV_P2")
    errors, _, _ = function.evaluate(time, waves)
    assert errors >= 2


def test_failed_self_test():
    time, waves = synthetic(fail_test=True)
    errors, _, _ = function.evaluate(time, waves)
    assert errors == 2
