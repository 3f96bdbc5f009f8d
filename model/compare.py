"""Model against the whole circuit at 10 GHz: the worst gain and phase error over every enabled path."""

import argparse
import cmath
import math
import sys

# Control word bits, {fwd_a, rev_a, fwd_b, rev_b, sw_a, sw_b} from the top
FORWARD_A, REVERSE_A, FORWARD_B, REVERSE_B = 32, 16, 8, 4
MODEL_COLUMNS = ("word", "frequency_ghz", "p2_from_p1_db", "p2_from_p1_deg", "p1_from_p2_db", "p1_from_p2_deg",
                 "p3_from_p1_db", "p3_from_p1_deg", "p1_from_p3_db", "p1_from_p3_deg")
# The six states that the model and the whole circuit must both hold
WORDS = (43, 34, 9, 23, 18, 5)


class CompareError(Exception):
    pass


def numbers(words, path, line):
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise CompareError(f"{path}: unreadable line: {line.strip()}") from error
    if not all(math.isfinite(value) for value in values):
        raise CompareError(f"{path}: value that is not finite: {line.strip()}")
    return values


def read_model(path, frequency_ghz=10.0):
    """Model table: for each control word, the four transfers as (dB, degrees)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    if not lines or tuple(lines[0].split()) != MODEL_COLUMNS:
        raise CompareError(f"{path}: header is not {' '.join(MODEL_COLUMNS)}")
    states = {}
    for line in lines[1:]:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(MODEL_COLUMNS):
            raise CompareError(f"{path}: {len(words)} columns in: {line.strip()}")
        values = numbers(words, path, line)
        if abs(values[1] - frequency_ghz) > 1e-6:
            continue
        word = int(values[0])
        if word in states:
            raise CompareError(f"{path}: state {word} twice at {frequency_ghz:g} GHz")
        states[word] = {
            "p2_from_p1": (values[2], values[3]),
            "p1_from_p2": (values[4], values[5]),
            "p3_from_p1": (values[6], values[7]),
            "p1_from_p3": (values[8], values[9]),
        }
    return states


def read_whole(path):
    """Whole-circuit log: for each control word, the four S-parameters as (dB, degrees)."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    states = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "whole_state":
            continue
        if len(words) != 10:
            raise CompareError(f"{path}: {len(words)} fields in: {line.strip()}")
        values = numbers(words[1:], path, line)
        word = int(values[0])
        if word in states:
            raise CompareError(f"{path}: state {word} twice")
        transfers = {}
        for index, name in enumerate(("p2_from_p1", "p1_from_p2", "p3_from_p1", "p1_from_p3")):
            value = complex(values[1 + 2 * index], values[2 + 2 * index])
            if value == 0:
                raise CompareError(f"{path}: {name} is zero in state {word}")
            transfers[name] = (20 * math.log10(abs(value)), math.degrees(cmath.phase(value)))
        states[word] = transfers
    return states


def enabled_paths(word):
    paths = []
    if word & FORWARD_A:
        paths.append("p2_from_p1")
    if word & REVERSE_A:
        paths.append("p1_from_p2")
    if word & FORWARD_B:
        paths.append("p3_from_p1")
    if word & REVERSE_B:
        paths.append("p1_from_p3")
    return paths


def compare(model, whole):
    """Largest |model - whole| in dB and in degrees, and the path that sets the gain figure."""
    gain_error = 0.0
    phase_error = 0.0
    worst = None
    for word in WORDS:
        if word not in model:
            raise CompareError(f"model has no state {word}")
        if word not in whole:
            raise CompareError(f"whole circuit has no state {word}")
        for path in enabled_paths(word):
            model_db, model_deg = model[word][path]
            whole_db, whole_deg = whole[word][path]
            error = abs(model_db - whole_db)
            if worst is None or error > gain_error:
                gain_error = error
                worst = (word, path, model_db, whole_db)
            phase_error = max(phase_error, abs((model_deg - whole_deg + 180.0) % 360.0 - 180.0))
    return gain_error, phase_error, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", help="table that model/model_bench.sv writes")
    parser.add_argument("whole", help="log of the whole-circuit deck, with its whole_state lines")
    arguments = parser.parse_args()
    try:
        gain_error, phase_error, worst = compare(read_model(arguments.model), read_whole(arguments.whole))
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    word, path, model_db, whole_db = worst
    print(f"worst path: state {word}, {path}, model {model_db:.3f} dB, transistors {whole_db:.3f} dB",
          file=sys.stderr)
    print(f"gain_error_db = {gain_error:.4f}")
    print(f"phase_error_deg = {phase_error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
