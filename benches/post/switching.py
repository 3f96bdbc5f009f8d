"""Settle time of each mode change of the switching bench and the CE bias's excursion, each with its worst."""

import numpy as np

import measure

CARRIER = 10e9
FINAL_WINDOW = 2e-9
BIAS_FROM = 0.5e-9
CONTROLS = ["fa", "ra", "fb", "rb", "sa", "sb"]
PORTS = ["port_1", "port_2", "port_3"]

STATES = measure.STATES

# Ports that carry the output in each state: every enabled path in a divider state, P1 in a
# combiner state, none when off.
OUTPUTS = {
    "OFF": [],
    "DIV_DUAL": ["port_2", "port_3"],
    "DIV_P2": ["port_2"],
    "DIV_P3": ["port_3"],
    "CMB_DUAL": ["port_1"],
    "CMB_P2": ["port_1"],
    "CMB_P3": ["port_1"],
}

def changes(time, controls):
    """Control edges as (time, state before, state after), found where the control word changes.

    Controls that cross within half a nanosecond of each other make one change, and its
    time is the mean of their crossings.
    """
    levels = np.array(controls)
    threshold = levels.max() / 2
    if threshold <= 0:
        raise measure.MeasureError("the controls never rise")
    bits = levels > threshold
    moves = np.nonzero(np.any(bits[:, 1:] != bits[:, :-1], axis=0))[0] + 1
    if len(moves) == 0:
        raise measure.MeasureError("the controls never change")
    groups = [[moves[0]]]
    for index in moves[1:]:
        if time[index] - time[groups[-1][-1]] < 0.5e-9:
            groups[-1].append(index)
        else:
            groups.append([index])
    found = []
    for group in groups:
        before = tuple(int(bit) for bit in bits[:, group[0] - 1])
        after = tuple(int(bit) for bit in bits[:, group[-1]])
        for word in (before, after):
            if word not in STATES:
                raise measure.MeasureError(f"control word {word} near {time[group[0]] * 1e9:.3f} ns is no state")
        if before == after:
            raise measure.MeasureError(f"a control pulses near {time[group[0]] * 1e9:.3f} ns")
        crossings = []
        for index in group:
            for row in np.nonzero(bits[:, index] != bits[:, index - 1])[0]:
                low, high = levels[row, index - 1], levels[row, index]
                share = (threshold - low) / (high - low)
                crossings.append(time[index - 1] + share * (time[index] - time[index - 1]))
        found.append((float(np.mean(crossings)), STATES[before], STATES[after]))
    return found


def read_hold(path):
    """The deck's hold time, from the line 'hold = SECONDS' that it writes."""
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"no hold time: {error}") from error
    for line in text.splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "hold":
            try:
                hold = float(value)
            except ValueError as error:
                raise measure.MeasureError(f"unreadable hold time in {path}: {line!r}") from error
            if hold <= FINAL_WINDOW + BIAS_FROM:
                raise measure.MeasureError(f"a hold of {hold * 1e9:g} ns leaves no time to settle")
            return hold
    raise measure.MeasureError(f"no hold time in {path}")


def settle_times(time, waves, edges, hold):
    """Settle time of every output after every change: (change, port, seconds), in order."""
    results = []
    for index, (edge, before, after) in enumerate(edges):
        if not OUTPUTS[after]:
            continue
        final_at = edge + hold
        following = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        if following < final_at - 1e-12:
            raise measure.MeasureError(
                f"{after} after {edge * 1e9:.3f} ns is held {(following - edge) * 1e9:.3f} ns,"
                f" less than the {hold * 1e9:g} ns that its final amplitude needs")
        for port in OUTPUTS[after]:
            settle = measure.settle_time(time, waves[port], CARRIER, edge, final_at)
            results.append((f"{before} to {after}", port, settle, index))
    return results


def bias_excursions(time, bias, edges, hold):
    """Largest distance of the CE bias from its final value, from BIAS_FROM after each edge
    until the final window at the end of the state: (change, volts), in order."""
    results = []
    for index, (edge, before, after) in enumerate(edges):
        following = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        end = min(edge + hold, following)
        if end - edge < FINAL_WINDOW + BIAS_FROM:
            raise measure.MeasureError(f"{after} after {edge * 1e9:.3f} ns is too short to judge the bias")
        final_samples = (time >= end - FINAL_WINDOW) & (time <= end)
        judged = (time >= edge + BIAS_FROM) & (time < end - FINAL_WINDOW)
        if not final_samples.any() or not judged.any():
            raise measure.MeasureError(f"no bias samples after {edge * 1e9:.3f} ns")
        final = float(np.mean(bias[final_samples]))
        results.append((f"{before} to {after}", float(np.max(np.abs(bias[judged] - final)))))
    return results


def main(folder):
    hold = read_hold(folder / "switching.timing")
    time, columns = measure.read_wrdata(folder / "switching.dat", PORTS + CONTROLS + ["bias"])
    waves = dict(zip(PORTS, columns[:len(PORTS)]))
    edges = changes(time, columns[len(PORTS):len(PORTS) + len(CONTROLS)])
    judged = []
    for change, port, settle, _ in settle_times(time, waves, edges, hold):
        judged.append((settle, change, port))
        print(f"settle {change} at {port}: {settle * 1e9:.3f} ns")
    excursions = []
    for change, excursion in bias_excursions(time, columns[-1], edges, hold):
        excursions.append((excursion, change))
        print(f"bias {change}: {excursion * 1e3:.2f} mV")
    worst = measure.largest(judged, "settle time")
    worst_bias = measure.largest(excursions, "bias excursion")
    print(f"worst: {worst[1]} at {worst[2]}")
    print(f"worst bias: {worst_bias[1]}")
    print(f"settle_ns = {worst[0] * 1e9:.4f}")
    print(f"bias_excursion_mv = {worst_bias[0] * 1e3:.3f}")


if __name__ == "__main__":
    measure.run(main)
