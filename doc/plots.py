"""Datasheet curves and the table of figures, from the files of a sign-off run and the model records."""

import argparse
import csv
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))

import measure  # noqa: E402
import switching as switching_post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
# sparam's states 1 to 6
STATE_NAMES = ("DIV_DUAL", "DIV_P2", "DIV_P3", "CMB_DUAL", "CMB_P2", "CMB_P3")


def table(path):
    """Named columns of a whitespace table whose header is its first line not starting with #."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    header = lines[0].split()
    data = np.array([line.split() for line in lines[1:]], dtype=float)
    return {name: data[:, index] for index, name in enumerate(header)}


def bench_folder(run, bench, corner):
    # the run's own folder, not a planted fault's copy of it under faults/
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"plots: no {bench} run at {corner} in {run}")
    return folder


def figure(title):
    fig, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(out / name)
    plt.close(fig)
    print(f"wrote {out / name}")


def gain(run, out):
    fig, axes = figure("Gain, extracted core (sparam)")
    for corner in CORNERS:
        folder = bench_folder(run, "sparam", corner)
        divider = table(folder / "sparam_state_1.dat")
        combiner = table(folder / "sparam_state_4.dat")
        frequency = divider["frequency"] / 1e9
        axes.plot(frequency, divider["db(s_2_1)"], color=COLOURS[corner], label=f"{corner} P1 to P2, DIV_DUAL")
        axes.plot(frequency, combiner["db(s_1_2)"], color=COLOURS[corner], linestyle="--",
                  label=f"{corner} P2 to P1, CMB_DUAL")
    axes.axhline(4, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=6, ncol=2)
    save(fig, out, "gain.png")


def return_loss_and_isolation(run, out):
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100)
    for corner in CORNERS:
        folder = bench_folder(run, "sparam", corner)
        worst_loss = None
        worst_isolation = None
        for state in range(1, 7):
            curves = table(folder / f"sparam_state_{state}.dat")
            loss = -np.maximum.reduce([curves["db(s_1_1)"], curves["db(s_2_2)"], curves["db(s_3_3)"]])
            worst_loss = loss if worst_loss is None else np.minimum(worst_loss, loss)
            if STATE_NAMES[state - 1].endswith(("P2", "P3")):
                isolation = -np.maximum(curves["db(s_2_3)"], curves["db(s_3_2)"])
                worst_isolation = isolation if worst_isolation is None else np.minimum(worst_isolation, isolation)
        frequency = curves["frequency"] / 1e9
        left.plot(frequency, worst_loss, color=COLOURS[corner], label=corner)
        right.plot(frequency, worst_isolation, color=COLOURS[corner], label=corner)
    left.set_title("Return loss, worst port and state", fontsize=9)
    right.set_title("P2 to P3 isolation, single-path states", fontsize=9)
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel("dB")
        axes.legend(fontsize=7)
    left.axhline(8, color="grey", linewidth=0.8)
    right.axhline(25, color="grey", linewidth=0.8)
    save(fig, out, "return_loss_isolation.png")


def switching(run, out, worst_corner="ff_cold"):
    """The change that sets mode_switching, at its corner and at tt, against its final amplitude."""
    text = (bench_folder(run, "switching", worst_corner) / "post.log").read_text()
    worst = [line for line in text.splitlines() if line.startswith("worst: ")][0][len("worst: "):]
    change, port = worst.rsplit(" at ", 1)
    before, after = change.split(" to ")
    fig, axes = figure(f"{change} with the supply kick (switching)")
    for corner, colour in (("tt", "black"), (worst_corner, "tab:blue")):
        folder = bench_folder(run, "switching", corner)
        hold = switching_post.read_hold(folder / "switching.timing")
        time, columns = measure.read_wrdata(folder / "switching.dat", [port] + switching_post.CONTROLS)
        edge = [when for when, old, new in switching_post.changes(time, columns[1:]) if (old, new) == (before, after)][0]
        centres, amplitudes = measure.envelope(time, columns[0], 10e9, edge - 2e-9, edge + 10e-9)
        final = abs(measure.tone(time, columns[0], 10e9, edge + hold - 2e-9, edge + hold))
        axes.plot((centres - edge) * 1e9, 20 * np.log10(np.maximum(amplitudes, 1e-9) / final), color=colour, label=corner)
    for level in (-1, 1):
        axes.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    axes.set_ylim(-6, 6)
    axes.set_xlabel("time from the control edge (ns)")
    axes.set_ylabel(f"{port.replace('port_', 'P')} tone against its final amplitude (dB)")
    axes.legend()
    save(fig, out, "switching.png")


def ripple(run, out, corner="tt"):
    folder = bench_folder(run, "ripple_tran", corner)
    time, (port,) = measure.read_wrdata(folder / "ripple_tran.dat", ["v(p2)"])
    start, stop = time[-1] - 80e-9, time[-1]
    # multiples of the ripple only, which the window holds whole periods of
    offsets = np.arange(-200e6, 201e6, 50e6)
    levels = [abs(measure.tone(time, port, 10e9 + offset, start, stop)) for offset in offsets]
    carrier = max(levels)
    fig, axes = figure(f"Spectrum at P2 around 10 GHz, 50 MHz ripple, {corner} (ripple_tran)")
    axes.stem(offsets / 1e6, 20 * np.log10(np.maximum(levels, 1e-12) / carrier), bottom=-120)
    axes.axhline(-40, color="grey", linewidth=0.8)
    axes.set_xlabel("offset from 10 GHz (MHz)")
    axes.set_ylabel("dBc")
    save(fig, out, "ripple.png")


def detector(records, out):
    fig, axes = figure("Detector transfer, det_p - det_n (block runs of the model bench)")
    for corner in CORNERS:
        rows = [line.split() for line in (records / f"{corner}_detector.data").read_text().splitlines()
                if line.startswith("detector_level")]
        level = np.array([float(row[1]) for row in rows])
        difference = np.array([float(row[2]) - float(row[3]) for row in rows])
        axes.plot(level, difference * 1e3, marker="o", markersize=3, color=COLOURS[corner], label=corner)
        trip = [line.split() for line in (records / f"{corner}_detector.data").read_text().splitlines()
                if line.startswith("detector_trip")][0]
        axes.axvline(float(trip[2]), color=COLOURS[corner], linewidth=0.6, linestyle=":")
    axes.set_xlabel("tone at P1 (dBm)")
    axes.set_ylabel("det_p - det_n (mV)")
    axes.legend(fontsize=7)
    save(fig, out, "detector.png")


def model_records(records, out):
    fig, axes = figure("Model: gain against input power at 10 GHz")
    for corner in CORNERS:
        power = table(records / f"{corner}_power.data")
        axes.plot(power["input_dbm"], power["divider_gain_db"], color=COLOURS[corner], label=f"{corner} divider")
        axes.plot(power["input_dbm"], power["combiner_gain_db"], color=COLOURS[corner], linestyle="--",
                  label=f"{corner} combiner")
    axes.set_xlabel("available power of the tone (dBm)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=6, ncol=2)
    save(fig, out, "model_power.png")

    fig, axes = figure("Model: gain against frequency in every state, tt (dashed ss_hot)")
    for corner, style in (("tt", "-"), ("ss_hot", "--")):
        sweep = table(records / f"{corner}_frequency.data")
        for word, name, column in ((43, "DIV_DUAL", "p2_from_p1_db"), (34, "DIV_P2", "p2_from_p1_db"),
                                   (9, "DIV_P3", "p3_from_p1_db"), (23, "CMB_DUAL", "p1_from_p2_db"),
                                   (18, "CMB_P2", "p1_from_p2_db"), (5, "CMB_P3", "p1_from_p3_db")):
            rows = sweep["word"] == word
            axes.plot(sweep["frequency_ghz"][rows], sweep[column][rows], linestyle=style,
                      label=name if corner == "tt" else None)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=6, ncol=3)
    save(fig, out, "model_frequency.png")


def limits():
    """Each row's limit and unit, from the configuration and the file it includes."""
    rows = {}
    configuration = ROOT / "signoff" / "dinsplit.toml"
    for path in (configuration, ROOT / tomllib.loads(configuration.read_text())["include"]):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bound = []
            if "min" in row:
                bound.append(f"at least {row['min']:g}")
            if "max" in row:
                bound.append(f"at most {row['max']:g}")
            rows[row["name"]] = (" and ".join(bound), row.get("unit", ""), row.get("stretch", False),
                                  row["figure"].split(".")[0])
    return rows


# What each bench simulates. The benches of the whole circuit and of the section hold
# bda_core and sw_pair extracted from their layouts, the rest are schematics.
VIEWS = {bench: "extracted" for bench in ("sparam", "stability", "imbalance", "switching", "ripple",
                                          "ripple_tran", "function", "core", "startup", "driver", "bias",
                                          "section_step")}
VIEWS.update(detector="schematic", detector_trip="schematic", feed="schematic",
             model="model, against extracted", logic="RTL with the model", flow="routed sequencer")


def characteristics(run, out):
    """The sign-off run's figures as a table: smallest, typical and largest over its corners and samples."""
    values = defaultdict(list)
    with open(Path(run) / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            values[record["row"]].append((record["where"], float(record["value"])))
    bounds = limits()
    lines = [f".. Generated by doc/plots.py from {Path(run).name}/spec/values.csv of a sign-off run; do not edit.",
             "", ".. list-table::", "   :header-rows: 1", "   :widths: 26 16 10 10 10 10 18", "",
             "   * - Row", "     - Limit", "     - Unit", "     - Least", "     - tt", "     - Most",
             "     - View"]
    for row, found in values.items():
        numbers = [value for _, value in found]
        typical = [value for where, value in found if where == "tt"]
        limit, unit, stretch, bench = bounds[row]
        lines += [f"   * - {row}{' (stretch)' if stretch else ''}", f"     - {limit}", f"     - {unit}",
                  f"     - {min(numbers):.4g}", f"     - {typical[0]:.4g}" if len(typical) == 1 else "     - ",
                  f"     - {max(numbers):.4g}", f"     - {VIEWS[bench]} ({bench})"]
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a sign-off run, such as build/signoff/dinsplit")
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    characteristics(arguments.run, ROOT / "doc" / "characteristics.rst")
    gain(arguments.run, arguments.out)
    return_loss_and_isolation(arguments.run, arguments.out)
    switching(arguments.run, arguments.out)
    ripple(arguments.run, arguments.out)
    detector(arguments.records, arguments.out)
    model_records(arguments.records, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
