"""Settle time of each mode change of the switching bench, and the worst."""

import measure

CARRIER = 10e9

# Control edge, port that carries the output after it, and what changes.
# The final amplitude is taken over the 2 ns that end 30 ns after the edge.
EDGES = [
    (70e-9, "v(p2)", "OFF to DIV_DUAL"),
    (100e-9, "v(p1)", "DIV_DUAL to CMB_DUAL"),
    (130e-9, "v(p1)", "CMB_DUAL to CMB_P2"),
    (160e-9, "v(p1)", "CMB_P2 to CMB_DUAL"),
    (190e-9, "v(p2)", "CMB_DUAL to DIV_DUAL"),
    (220e-9, "v(p2)", "DIV_DUAL to DIV_P2"),
    (250e-9, "v(p3)", "DIV_P2 to DIV_P3"),
    (280e-9, "v(p2)", "DIV_P3 to DIV_P2"),
]


def main(folder):
    ports = ["v(p1)", "v(p2)", "v(p3)"]
    time, columns = measure.read_wrdata(folder / "switching.dat", ports)
    waves = dict(zip(ports, columns))
    times = []
    for edge, port, change in EDGES:
        settle = measure.settle_time(time, waves[port], CARRIER, edge, edge + 30e-9)
        print(f"settle {change} at {port}: {settle * 1e9:.3f} ns")
        times.append(settle)
    print(f"settle_ns = {measure.largest(times, 'settle time') * 1e9:.4f}")


if __name__ == "__main__":
    measure.run(main)
