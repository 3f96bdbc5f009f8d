"""Sidebands of the 50 MHz supply ripple around the 10 GHz carrier at P2 and P3."""

import measure

CARRIER = 10e9
RIPPLE = 50e6

# 20 ns to settle, then four whole ripple periods
START, STOP = 20e-9, 100e-9


def main(folder):
    ports = ["v(p2)", "v(p3)"]
    time, columns = measure.read_wrdata(folder / "ripple_tran.dat", ports)
    levels = []
    for port, value in zip(ports, columns):
        lower, upper = measure.sidebands(time, value, CARRIER, RIPPLE, START, STOP)
        print(f"sidebands at {port}: {lower:.2f} and {upper:.2f} dBc")
        levels += [lower, upper]
    print(f"sideband_dbc = {measure.largest(levels, 'sideband'):.3f}")


if __name__ == "__main__":
    measure.run(main)
