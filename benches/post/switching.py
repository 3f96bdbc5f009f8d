"""Settle time of each mode change of the switching bench, and the worst."""

import numpy as np

import measure

CARRIER = 10e9
FINAL_AT = 30e-9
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


def settle_times(time, waves, edges):
    """Settle time of every output after every change: (change, port, seconds), in order."""
    results = []
    for index, (edge, before, after) in enumerate(edges):
        if not OUTPUTS[after]:
            continue
        final_at = edge + FINAL_AT
        following = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        if following < final_at - 1e-12:
            raise measure.MeasureError(
                f"{after} after {edge * 1e9:.3f} ns is held {(following - edge) * 1e9:.3f} ns,"
                f" less than the {FINAL_AT * 1e9:g} ns that its final amplitude needs")
        for port in OUTPUTS[after]:
            settle = measure.settle_time(time, waves[port], CARRIER, edge, final_at)
            results.append((f"{before} to {after}", port, settle, index))
    return results


def main(folder):
    time, columns = measure.read_wrdata(folder / "switching.dat", PORTS + CONTROLS)
    waves = dict(zip(PORTS, columns[:len(PORTS)]))
    edges = changes(time, columns[len(PORTS):])
    judged = []
    for change, port, settle, _ in settle_times(time, waves, edges):
        judged.append((settle, change, port))
        print(f"settle {change} at {port}: {settle * 1e9:.3f} ns")
    worst = measure.largest(judged, "settle time")
    print(f"worst: {worst[1]} at {worst[2]}")
    print(f"settle_ns = {worst[0] * 1e9:.4f}")


if __name__ == "__main__":
    measure.run(main)
