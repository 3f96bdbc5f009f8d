"""State errors, the smallest enabled gain and the worst power of the function bench."""

import math

import numpy as np

import measure

CARRIER = 10e9
SOURCE = 0.0632  # open-circuit amplitude behind 50 ohm

STATES = measure.STATES
CONTROLS = ["v(fwd_a)", "v(rev_a)", "v(fwd_b)", "v(rev_b)", "v(sw_a)", "v(sw_b)"]

SELF_TEST = ["OFF", "DIV_DUAL", "DIV_P2", "DIV_P3", "CMB_DUAL", "CMB_P2", "CMB_P3"]


def windows(ready):
    """The state expected in each window (start, stop), and the port that carries the tone.

    The deck changes the mode inputs from ready (applied on the clock edge 2.5 ns later),
    and each self-test applies its seven states two clocks apart from ready + 32.5 ns and
    ready + 112.5 ns, and returns to OFF with done.
    """
    first = ready + 2.5e-9
    spans = [(first - 10e-9, "OFF"), (first, "DIV_DUAL"), (first + 10e-9, "DIV_P2"), (first + 20e-9, "DIV_P3")]
    result = [(start, start + 10e-9, state, "p1") for start, state in spans]
    for begin, source in ((first + 30e-9, "p2"), (first + 110e-9, "p3")):
        result += [(begin + 10e-9 * k, begin + 10e-9 * (k + 1), state, source) for k, state in enumerate(SELF_TEST)]
    return result


def verdicts(ready):
    """done and pass are read just before each test ends or is left."""
    return [ready + 104e-9, ready + 184e-9]


def read_ready(path):
    """The deck's ready time, from the line 'ready = SECONDS' that it writes."""
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "ready":
            return float(value)
    raise ValueError(f"no ready time in {path}")


ENABLED_DB = 4.0
DISABLED_DB = -20.0
SETTLED_DB = 1.0


def outputs(state, source):
    """Each port that the tone can reach in this state, and whether the path to it is enabled."""
    fwd_a, rev_a, fwd_b, rev_b, sw_a, sw_b = next(key for key, name in STATES.items() if name == state)
    if source == "p1":
        return {"p2": bool(fwd_a and sw_a), "p3": bool(fwd_b and sw_b)}
    if source == "p2":
        return {"p1": bool(rev_a and sw_a)}
    return {"p1": bool(rev_b and sw_b)}


def state_at(controls, vddl, index):
    key = tuple(int(column[index] > vddl[index] / 2) for column in controls)
    return STATES.get(key, "illegal")


def gain_db(time, value, start, stop):
    amplitude = abs(measure.tone(time, value, CARRIER, start, stop))
    return 20 * math.log10(max(2 * amplitude / SOURCE, 1e-30))


def evaluate(time, waves, ready):
    controls = [waves[name] for name in CONTROLS]
    vddl = waves["v(vddl)"]
    errors, gains, powers = 0, [], []
    for start, stop, expected, source in windows(ready):
        state = state_at(controls, vddl, np.searchsorted(time, stop - 1e-9))
        if state != expected:
            print(f"{start * 1e9:.1f} ns: state {state}, expected {expected}")
            errors += 1
            continue
        for port, enabled in outputs(state, source).items():
            value = waves[f"v({port})"]
            gain = gain_db(time, value, stop - 2e-9, stop)
            earlier = gain_db(time, value, stop - 4e-9, stop - 2e-9)
            print(f"{start * 1e9:.1f} ns {state}, tone at {source}: {port} {gain:.2f} dB ({'enabled' if enabled else 'off'})")
            if enabled:
                gains.append(gain)
                if gain < ENABLED_DB or abs(gain - earlier) > SETTLED_DB:
                    errors += 1
            elif gain > DISABLED_DB:
                errors += 1
        window = (time >= stop - 4e-9) & (time < stop)
        power = np.mean(waves["v(vdd)"][window] * waves["supply_current"][window]
                        + vddl[window] * waves["logic_current"][window])
        powers.append(power * 1e3)
    for moment in verdicts(ready):
        index = np.searchsorted(time, moment)
        done = waves["v(done)"][index] > vddl[index] / 2
        passed = waves["v(pass)"][index] > vddl[index] / 2
        print(f"self-test at {moment * 1e9:.0f} ns: done {int(done)}, pass {int(passed)}")
        if not (done and passed):
            errors += 1
    return errors, measure.smallest(gains, "enabled gain"), measure.largest(powers, "power")


NAMES = ["v(p1)", "v(p2)", "v(p3)", "v(vdd)", "v(vddl)", "supply_current", "logic_current",
         *CONTROLS, "v(done)", "v(pass)", "v(det_hi)"]


def main(folder):
    ready = read_ready(folder / "function.timing")
    time, columns = measure.read_wrdata(folder / "function.dat", NAMES)
    errors, gain, power = evaluate(time, dict(zip(NAMES, columns)), ready)
    print(f"state_errors = {errors}")
    print(f"gain_min_db = {gain:.3f}")
    print(f"power_mw = {power:.3f}")


if __name__ == "__main__":
    measure.run(main)
