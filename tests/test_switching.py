import math

import numpy as np
import pytest

import measure
import switching

CARRIER = 10e9
STEP = 2.5e-12
WORDS = {state: word for word, state in switching.STATES.items()}


HOLD = 30e-9


def write_run(path, changes, stop, delays, vddl=1.2, dips=(), hold=HOLD):
    """A wrdata file of the bench and its timing file: each change at its time, each output
    stepping to its final amplitude after its own delay, and the CE bias at 0.85 V with a
    dip of (volts, start, length) after each change that has one."""
    time = np.arange(0, stop, STEP)
    bias = np.full(len(time), 0.85)
    for depth, start, length in dips:
        bias[(time >= start) & (time < start + length)] -= depth
    controls = np.zeros((6, len(time)))
    amplitude = {port: np.zeros(len(time)) for port in switching.PORTS}
    state = "OFF"
    for edge, after in changes:
        ramp = np.clip((time - edge + 25e-12) / 50e-12, 0, 1)
        for row, (old, new) in enumerate(zip(WORDS[state], WORDS[after])):
            controls[row] += (new - old) * vddl * ramp
        for port in switching.OUTPUTS[after]:
            delay = delays[(after, port)]
            later = time >= edge
            amplitude[port][later] = np.where(time[later] < edge + delay, 0.02, 0.2)
        for port in set(switching.PORTS) - set(switching.OUTPUTS[after]):
            amplitude[port][time >= edge] = 0.0
        state = after
    carrier = np.sin(2 * math.pi * CARRIER * time)
    columns = [time] + [amplitude[port] * carrier for port in switching.PORTS] + list(controls) + [bias]
    names = ["time"] + switching.PORTS + switching.CONTROLS + ["bias"]
    np.savetxt(path, np.array(columns).T, fmt="%.6e", header=" ".join(names), comments="")
    (path.parent / "switching.timing").write_text(f"hold = {hold:g}\n")


SEQUENCE = [(10e-9, "DIV_DUAL"), (45e-9, "CMB_P2"), (80e-9, "DIV_P3")]


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    settle = {}
    for line in lines:
        if line.startswith("settle ") and ":" in line:
            change, value = line[len("settle "):].split(": ")
            settle[change] = float(value.split()[0])
    worst = [float(line.split("=")[1]) for line in lines if line.startswith("settle_ns =")]
    return settle, worst[0], lines


def bias_figure(lines):
    return [float(line.split("=")[1]) for line in lines if line.startswith("bias_excursion_mv =")][0]


def run(tmp_path, capsys, delays, corner="tt", sequence=SEQUENCE, stop=115e-9, dips=(), hold=HOLD):
    write_run(tmp_path / "switching.dat", sequence, stop, delays, dips=dips, hold=hold)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_CORNER", corner)
        switching.main(tmp_path)
    return figures(capsys)


DELAYS = {
    ("DIV_DUAL", "port_2"): 0.8e-9,
    ("DIV_DUAL", "port_3"): 1.6e-9,
    ("CMB_P2", "port_1"): 1.2e-9,
    ("DIV_P3", "port_3"): 0.5e-9,
}


def test_known_settle_times_per_change_and_port(tmp_path, capsys):
    settle, worst, _ = run(tmp_path, capsys, DELAYS)
    assert settle["OFF to DIV_DUAL at port_2"] == pytest.approx(0.8, abs=0.1)
    assert settle["OFF to DIV_DUAL at port_3"] == pytest.approx(1.6, abs=0.1)
    assert settle["DIV_DUAL to CMB_P2 at port_1"] == pytest.approx(1.2, abs=0.1)
    assert settle["CMB_P2 to DIV_P3 at port_3"] == pytest.approx(0.5, abs=0.1)
    assert len(settle) == 4
    assert worst == pytest.approx(1.6, abs=0.1)


def test_changes_found_at_their_times():
    time = np.arange(0, 60e-9, 10e-12)
    controls = np.zeros((6, len(time)))
    controls[[0, 2, 4, 5], :] = np.where(time >= 10e-9, 1.2, 0)
    controls[[0, 2, 4, 5], :] *= np.where(time >= 40e-9, 0, 1)
    controls[[1, 3, 4, 5], :] += np.where(time >= 40e-9, 1.2, 0)
    edges = switching.changes(time, controls)
    assert [(before, after) for _, before, after in edges] == [("OFF", "DIV_DUAL"), ("DIV_DUAL", "CMB_DUAL")]
    assert edges[0][0] == pytest.approx(10e-9, abs=20e-12)
    assert edges[1][0] == pytest.approx(40e-9, abs=20e-12)


@pytest.mark.parametrize("slow", ["DIV_DUAL", "DIV_P3"])
def test_worst_in_both_orders(tmp_path, capsys, slow):
    delays = {key: 0.5e-9 for key in DELAYS}
    delays[(slow, "port_3")] = 1.8e-9
    _, worst, lines = run(tmp_path, capsys, delays)
    assert worst == pytest.approx(1.8, abs=0.1)
    assert any(line.startswith("worst:") and slow in line.split(" to ")[-1] for line in lines)


@pytest.mark.parametrize("corner", ["ss_cold", "ss_hot", "ff_cold", "tt"])
def test_first_change_is_judged_at_every_corner(tmp_path, capsys, corner):
    _, worst, lines = run(tmp_path, capsys, DELAYS, corner=corner)
    assert worst == pytest.approx(1.6, abs=0.1)
    assert not any("not judged" in line for line in lines)


def test_state_held_too_short_fails(tmp_path, capsys):
    sequence = [(10e-9, "DIV_DUAL"), (25e-9, "CMB_P2")]
    with pytest.raises(measure.MeasureError):
        run(tmp_path, capsys, DELAYS, sequence=sequence, stop=70e-9)


def test_run_ending_before_the_final_window_fails(tmp_path, capsys):
    with pytest.raises(measure.MeasureError):
        run(tmp_path, capsys, DELAYS, stop=95e-9)


def test_unknown_control_word_fails():
    time = np.arange(0, 20e-9, 10e-12)
    controls = np.zeros((6, len(time)))
    controls[0:2, :] = np.where(time >= 10e-9, 1.2, 0)
    with pytest.raises(measure.MeasureError):
        switching.changes(time, controls)


def test_controls_that_never_change_fail():
    time = np.arange(0, 20e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        switching.changes(time, np.zeros((6, len(time))))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        switching.main(tmp_path)


def test_missing_control_column_fails(tmp_path):
    (tmp_path / "switching.dat").write_text("time port_1 port_2 port_3 fa ra fb rb sa\n0 0 0 0 0 0 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        switching.main(tmp_path)


def test_garbled_line_fails(tmp_path):
    names = "time port_1 port_2 port_3 fa ra fb rb sa sb\n"
    (tmp_path / "switching.dat").write_text(names + "0 0 0 0 0 0 0 0 0 0\n1e-9 0 0 x 0 0 0 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        switching.main(tmp_path)


def test_bias_dip_after_half_a_nanosecond_is_the_figure(tmp_path, capsys):
    _, _, lines = run(tmp_path, capsys, DELAYS, dips=[(0.006, 46e-9, 2e-9)])
    assert bias_figure(lines) == pytest.approx(6.0, abs=0.05)
    assert "worst bias: DIV_DUAL to CMB_P2" in lines


def test_bias_dip_inside_the_first_half_nanosecond_is_not_judged(tmp_path, capsys):
    _, _, lines = run(tmp_path, capsys, DELAYS, dips=[(0.010, 45.05e-9, 0.3e-9)])
    assert bias_figure(lines) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("order", [(0.003, 0.008), (0.008, 0.003)])
def test_bias_worst_in_both_orders(tmp_path, capsys, order):
    dips = [(order[0], 12e-9, 1e-9), (order[1], 82e-9, 1e-9)]
    _, _, lines = run(tmp_path, capsys, DELAYS, dips=dips)
    assert bias_figure(lines) == pytest.approx(8.0, abs=0.05)


def test_bias_rise_counts_as_much_as_a_dip(tmp_path, capsys):
    _, _, lines = run(tmp_path, capsys, DELAYS, dips=[(-0.005, 83e-9, 1e-9)])
    assert bias_figure(lines) == pytest.approx(5.0, abs=0.05)


def test_shorter_hold_from_the_timing_file(tmp_path, capsys):
    sequence = [(10e-9, "DIV_DUAL"), (22e-9, "CMB_P2"), (34e-9, "DIV_P3")]
    settle, worst, _ = run(tmp_path, capsys, DELAYS, sequence=sequence, stop=47e-9, hold=12e-9)
    assert settle["CMB_P2 to DIV_P3 at port_3"] == pytest.approx(0.5, abs=0.1)
    assert worst == pytest.approx(1.6, abs=0.1)


def test_missing_timing_file_fails(tmp_path, capsys):
    write_run(tmp_path / "switching.dat", SEQUENCE, 115e-9, DELAYS)
    (tmp_path / "switching.timing").unlink()
    with pytest.raises(measure.MeasureError):
        switching.main(tmp_path)


def test_garbled_timing_file_fails(tmp_path, capsys):
    write_run(tmp_path / "switching.dat", SEQUENCE, 115e-9, DELAYS)
    (tmp_path / "switching.timing").write_text("hold = thirty\n")
    with pytest.raises(measure.MeasureError):
        switching.main(tmp_path)


def test_missing_bias_column_fails(tmp_path):
    names = "time port_1 port_2 port_3 fa ra fb rb sa sb\n"
    (tmp_path / "switching.dat").write_text(names + "0 0 0 0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 0 0 0 0\n")
    (tmp_path / "switching.timing").write_text("hold = 3e-08\n")
    with pytest.raises(measure.MeasureError):
        switching.main(tmp_path)
