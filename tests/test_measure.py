import math

import numpy as np
import pytest

import measure

CARRIER = 10e9


def sampled(stop, step=2.5e-12):
    return np.arange(0, stop, step)


def test_tone_amplitude_and_phase():
    time = sampled(5e-9)
    value = 0.3 * np.cos(2 * math.pi * CARRIER * time - 0.5) + 1.2
    phasor = measure.tone(time, value, CARRIER, 1e-9, 4e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=0.01)
    assert np.angle(phasor) == pytest.approx(-0.5, abs=0.02)


def test_tone_window_outside_run_fails():
    time = sampled(2e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.sin(time), CARRIER, 1e-9, 3e-9)


def step_envelope(time, edge, delay, before, after):
    amplitude = np.where(time < edge + delay, before, after)
    return amplitude * np.sin(2 * math.pi * CARRIER * time)


@pytest.mark.parametrize("delay, before, after", [(1.5e-9, 0.02, 0.2), (0.8e-9, 0.3, 0.1)])
def test_settle_time_of_a_step(delay, before, after):
    time = sampled(40e-9)
    value = step_envelope(time, 5e-9, delay, before, after)
    settle = measure.settle_time(time, value, CARRIER, 5e-9, 35e-9)
    assert settle == pytest.approx(delay, abs=0.1e-9)


def test_settle_time_counts_from_the_edge_not_from_zero():
    time = sampled(40e-9)
    value = step_envelope(time, 10e-9, 1.0e-9, 0.02, 0.2)
    settle = measure.settle_time(time, value, CARRIER, 10e-9, 39e-9)
    assert settle == pytest.approx(1.0e-9, abs=0.1e-9)


def test_settle_time_within_tolerance_is_zero():
    time = sampled(40e-9)
    value = step_envelope(time, 5e-9, 1e-9, 0.19, 0.2)
    assert measure.settle_time(time, value, CARRIER, 5e-9, 35e-9) == 0.0


def test_never_settling_fails():
    time = sampled(40e-9)
    amplitude = np.where(np.floor(time / 1e-9) % 2 == 0, 0.1, 0.3)
    value = amplitude * np.sin(2 * math.pi * CARRIER * time)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, CARRIER, 5e-9, 35e-9)


def test_sidebands_of_amplitude_modulation():
    time = sampled(101e-9, 5e-12)
    offset = 50e6
    index = 0.02
    value = 0.1 * (1 + index * np.cos(2 * math.pi * offset * time)) * np.cos(2 * math.pi * CARRIER * time)
    lower, upper = measure.sidebands(time, value, CARRIER, offset, 20e-9, 100e-9)
    expected = 20 * math.log10(index / 2)
    assert lower == pytest.approx(expected, abs=0.2)
    assert upper == pytest.approx(expected, abs=0.2)


def test_sidebands_unequal_in_both_orders():
    time = sampled(101e-9, 5e-12)
    offset = 50e6
    carrier = np.cos(2 * math.pi * CARRIER * time)
    low = 0.01 * np.cos(2 * math.pi * (CARRIER - offset) * time)
    high = 0.001 * np.cos(2 * math.pi * (CARRIER + offset) * time)
    lower, upper = measure.sidebands(time, carrier + low + high, CARRIER, offset, 20e-9, 100e-9)
    assert lower == pytest.approx(-40, abs=0.2)
    assert upper == pytest.approx(-60, abs=0.2)
    lower, upper = measure.sidebands(time, carrier + 0.1 * high + 10 * low * 0.01, CARRIER, offset, 20e-9, 100e-9)
    assert lower == pytest.approx(-60, abs=0.2)
    assert upper == pytest.approx(-80, abs=0.2)


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_by_name(tmp_path):
    path = write(tmp_path / "run.dat", "time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    time, (b, a) = measure.read_wrdata(path, ["v(b)", "v(a)"])
    assert list(time) == [0, 1e-9]
    assert list(a) == [1, 3]
    assert list(b) == [2, 4]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat", ["v(a)"])


def test_read_wrdata_garbled_line(tmp_path):
    path = write(tmp_path / "run.dat", "time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing_column(tmp_path):
    path = write(tmp_path / "run.dat", "time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(b)"])


def test_read_wrdata_empty(tmp_path):
    path = write(tmp_path / "run.dat", "")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_time_not_rising(tmp_path):
    path = write(tmp_path / "run.dat", "time v(a)\n1e-9 1\n0 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_largest_in_both_orders():
    assert measure.largest([1e-9, 2e-9], "settle time") == 2e-9
    assert measure.largest([2e-9, 1e-9], "settle time") == 2e-9
    assert measure.largest([-60.0, -45.0], "sideband") == -45.0
    assert measure.largest([-45.0, -60.0], "sideband") == -45.0
    with pytest.raises(measure.MeasureError):
        measure.largest([], "settle time")


def test_smallest_in_both_orders():
    assert measure.smallest([7.0, 6.0], "gain") == 6.0
    assert measure.smallest([6.0, 7.0], "gain") == 6.0
    with pytest.raises(measure.MeasureError):
        measure.smallest([], "gain")


def test_bench_scripts_load():
    import ripple_tran
    import switching
    assert switching.STATES and ripple_tran.STOP > ripple_tran.START


def baseband_pulse(time, start, height=0.05, edge=0.1e-9, length=1e-9):
    """A trapezoid of the kick's shape, with edges of edge seconds."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - length) / edge, 0, 1)
    return height * (rise - fall)


def test_baseband_pulse_does_not_move_the_tone():
    time = sampled(40e-9)
    value = 0.05 * np.sin(2 * math.pi * CARRIER * time) + baseband_pulse(time, 10e-9)
    centres, amplitudes = measure.envelope(time, value, CARRIER, 5e-9, 20e-9)
    error = 20 * np.log10(amplitudes / 0.05)
    assert np.max(np.abs(error)) < 0.3
    assert measure.settle_time(time, value, CARRIER, 9e-9, 35e-9) == 0.0


def test_envelope_follows_a_halving_within_a_window():
    time = sampled(40e-9)
    amplitude = np.where(time < 10e-9, 0.2, 0.1)
    value = amplitude * np.sin(2 * math.pi * CARRIER * time) + 0.7
    centres, amplitudes = measure.envelope(time, value, CARRIER, 5e-9, 20e-9)
    assert amplitudes[0] == pytest.approx(0.2, rel=0.01)
    assert amplitudes[-1] == pytest.approx(0.1, rel=0.01)
    assert centres[np.argmin(np.abs(amplitudes - 0.15))] == pytest.approx(10e-9, abs=0.1e-9)


def test_envelope_window_outside_run_fails():
    time = sampled(10e-9)
    with pytest.raises(measure.MeasureError):
        measure.envelope(time, np.sin(time), CARRIER, 1e-9, 10e-9)
