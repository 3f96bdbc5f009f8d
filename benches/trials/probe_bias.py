"""Prints the bias block's inner nodes after each edge of a probe run, against their values 29 ns later.

Outside CI. Usage: python3 benches/trials/probe_bias.py FOLDER
"""

import pathlib
import sys

import numpy as np

NODES = ["v(vdd)", "v(xdut.vbce)", "v(xdut.xbias.base)", "v(xdut.xbias.collector)", "v(xdut.xbias.clean)",
         "v(xdut.xcore_a1.mf)", "v(xdut.xcore_a1.bf)", "v(xdut.c1)", "v(xdut.a1)"]
LABELS = ["vdd", "vbce", "base", "coll", "clean", "a1.mf", "a1.bf", "c1", "a1"]

path = next(pathlib.Path(sys.argv[1]).rglob("probe.dat"))
lines = path.read_text().split("\n")
names = lines[0].split()
data = np.loadtxt(lines[1:])
time = data[:, 0]
ground = data[:, names.index("v(vss)")]
for edge in (60e-9, 90e-9, 120e-9):
    print(f"edge {edge * 1e9:.0f} ns, mV against t+29 ns")
    for offset in (-0.1, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.3, 1.6, 2.0, 2.5, 3.0, 4.0, 5.0, 7.0, 10.0, 15.0, 20.0):
        text = []
        for node, label in zip(NODES, LABELS):
            wave = data[:, names.index(node)] - ground
            final = np.interp(edge + 29e-9, time, wave)
            text.append(f"{label} {1e3 * (np.interp(edge + offset * 1e-9, time, wave) - final):+7.1f}")
        print(f"  {offset:+5.1f} " + " ".join(text))
