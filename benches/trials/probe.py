"""Reads a probe run (benches/trials/probe.sp): settle times and the inner nodes after each edge.

Outside CI. Usage: python3 benches/trials/probe.py FOLDER [FOLDER ...]
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "post"))
import measure  # noqa: E402

EDGES = [(60e-9, ["v(p2)", "v(p3)"]), (90e-9, ["v(p1)"]), (120e-9, ["v(p1)"])]


def read(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    return {name: data[:, index] for index, name in enumerate(names)}


def at(columns, name, when):
    return float(np.interp(when, columns["time"], columns[name] - columns["v(vss)"]))


def main():
    for folder in sys.argv[1:]:
        path = next(pathlib.Path(folder).rglob("probe.dat"))
        columns = read(path)
        time = columns["time"]
        print(f"== {folder}")
        for edge, ports in EDGES:
            settles = []
            for port in ports:
                wave = columns[port] - columns["v(vss)"]
                settles.append(measure.settle_time(time, wave, 10e9, edge, edge + 30e-9) * 1e9)
            window = (time > edge) & (time < edge + 25e-9)
            vbce = columns["v(xdut.vbce)"] - columns["v(vss)"]
            vcas = columns["v(xdut.vcas)"] - columns["v(vss)"]
            final_vbce = at(columns, "v(xdut.vbce)", edge + 29e-9)
            late = (time > edge + 0.5e-9) & (time < edge + 29e-9)
            excursion = np.max(np.abs(vbce[late] - final_vbce)) * 1e3
            worst_at = (time[late][np.argmax(np.abs(vbce[late] - final_vbce))] - edge) * 1e9
            vcas_before = at(columns, "v(xdut.vcas)", edge - 0.1e-9)
            vcas_least = np.min(vcas[window])
            # envelope of each output, in dB against its final amplitude, at a few times
            text = []
            for port in ports:
                wave = columns[port] - columns["v(vss)"]
                centres, amplitudes = measure.envelope(time, wave, 10e9, edge, edge + 28e-9)
                final = abs(measure.tone(time, wave, 10e9, edge + 28e-9, edge + 30e-9))
                db = 20 * np.log10(np.maximum(amplitudes, 1e-30) / final)
                samples = [float(np.interp(edge + t * 1e-9, centres, db)) for t in (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 5.0, 10.0)]
                text.append(port + " dB at 0.5,1,1.5,2,2.5,3,5,10 ns: " + " ".join(f"{s:+.2f}" for s in samples))
                # the same with the baseband removed: a mean over one period of the tone holds none of it
                grid = np.arange(edge - 1e-9, edge + 30e-9, 2.5e-12)
                sampled = np.interp(grid, time, wave)
                baseband = np.convolve(sampled, np.ones(40) / 40, mode="same")
                centres, amplitudes = measure.envelope(grid, sampled - baseband, 10e9, edge, edge + 28e-9)
                final = abs(measure.tone(grid, sampled - baseband, 10e9, edge + 28e-9, edge + 29.5e-9))
                db = 20 * np.log10(np.maximum(amplitudes, 1e-30) / final)
                samples = [float(np.interp(edge + t * 1e-9, centres, db)) for t in (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 5.0, 10.0)]
                outside = np.nonzero(np.abs(db) > 1.0)[0]
                settle = 0.0 if len(outside) == 0 else ((centres[outside[-1]] + centres[outside[-1] + 1]) / 2 - edge) * 1e9
                text.append(port + " no baseband:                  " + " ".join(f"{s:+.2f}" for s in samples) + f" | settle {settle:.3f}")
            bases = []
            for name in ["v(xdut.xcore_a1.cbf)", "v(xdut.xcore_b1.cbr)", "v(xdut.vcf_a)", "v(xdut.vcr_a)", "v(xdut.vcf_b)", "v(xdut.vcr_b)"]:
                before, after = at(columns, name, edge - 0.1e-9), at(columns, name, edge + 5e-9)
                if abs(after - before) > 0.5:
                    level = before + 0.9 * (after - before)
                    wave = columns[name] - columns["v(vss)"]
                    crossing = time[window][np.argmax((wave[window] - level) * np.sign(after - before) >= 0)]
                    bases.append(f"{name} 90% {(crossing - edge) * 1e9:.3f}")
            bf = columns["v(xdut.xcore_a1.bf)"] - columns["v(vss)"]
            bf_final = at(columns, "v(xdut.xcore_a1.bf)", edge + 29e-9)
            print(f"edge {edge * 1e9:.0f} ns: settle " + " ".join(f"{s:.3f}" for s in settles)
                  + f" | vbce final {final_vbce:.4f}, after 0.5 ns within {excursion:.1f} mV (at {worst_at:.2f} ns)"
                  + f" | vcas {vcas_before:.3f} least {vcas_least:.3f}"
                  + f" | a1.bf {at(columns, 'v(xdut.xcore_a1.bf)', edge - 0.1e-9):.3f} max {np.max(bf[window]):.3f} final {bf_final:.3f}")
            for line in text:
                print("   " + line)
            print("   " + "; ".join(bases))
            for t in (0.25, 0.5, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0, 20.0):
                print(f"   t+{t:5.2f}: vbce {at(columns, 'v(xdut.vbce)', edge + t * 1e-9):.4f} vcas {at(columns, 'v(xdut.vcas)', edge + t * 1e-9):.4f}"
                      f" vdd {at(columns, 'v(vdd)', edge + t * 1e-9):.4f} a1.bf {at(columns, 'v(xdut.xcore_a1.bf)', edge + t * 1e-9):.4f}"
                      f" a1.br {at(columns, 'v(xdut.xcore_a1.br)', edge + t * 1e-9):.4f} b1.br {at(columns, 'v(xdut.xcore_b1.br)', edge + t * 1e-9):.4f}"
                      f" a1.mf {at(columns, 'v(xdut.xcore_a1.mf)', edge + t * 1e-9):.4f} a1.xf {at(columns, 'v(xdut.xcore_a1.xf)', edge + t * 1e-9):.3f}"
                      f" b1.xr {at(columns, 'v(xdut.xcore_b1.xr)', edge + t * 1e-9):.3f}")


if __name__ == "__main__":
    main()
