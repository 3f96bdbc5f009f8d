"""Reads kick_bias runs (benches/trials/kick_bias.sp): vbce and a CE base against their final values.

Outside CI. Usage: python3 benches/trials/kick_bias.py FOLDER [FOLDER ...]
"""

import pathlib
import sys

import numpy as np

TIMES = [20.2, 20.5, 21.0, 21.5, 22.0, 23.0, 24.0, 26.0, 30.0]

for folder in sys.argv[1:]:
    path = next(pathlib.Path(folder).rglob("kick_bias.dat"))
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    time = data[:, 0] * 1e9
    final = data[np.searchsorted(time, 49.9)]
    late = (time > 20.5) & (time < 49)
    column = {name: index for index, name in enumerate(names)}
    excursion = {name: 1e3 * np.max(np.abs(data[late, column[name]] - final[column[name]])) for name in ("vb", "bf")}
    print(f"== {folder}: vbce {excursion['vb']:.2f} mV, bf {excursion['bf']:.2f} mV after 0.5 ns")
    for when in TIMES:
        row = data[np.searchsorted(time, when)]
        print(f"   {when:5.1f} " + " ".join(f"{name} {1e3 * (row[column[name]] - final[column[name]]):+7.2f}" for name in names[1:]))
