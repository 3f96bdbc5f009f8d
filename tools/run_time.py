"""Summed run time of the benches of a sign-off run: each run folder from its first file to its last."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# A bench's run folder lies under spec/BENCH/CORNER and holds one of these logs, written last
LOGS = ("run.log", "command.log")


class RunTimeError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the first file written in a run folder to the last."""
    # lstat, because a run links to files it did not write (d_cosim's compiled logic)
    times = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_file() or path.is_symlink()]
    if len(times) < 2:
        raise RunTimeError(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def bench_of(folder, top):
    """The bench's name, from spec/BENCH/CORNER[/SAMPLE], or None for a folder outside a bench."""
    parts = folder.relative_to(top).parts
    if "spec" not in parts:
        return None
    index = len(parts) - 1 - parts[::-1].index("spec")
    return parts[index + 1] if index + 2 < len(parts) else None


def summed(top):
    """Seconds by bench, over every run folder under top."""
    top = Path(top)
    if not top.is_dir():
        raise RunTimeError(f"no folder {top}")
    folders = sorted({path.parent for name in LOGS for path in top.rglob(name)})
    totals = defaultdict(float)
    for folder in folders:
        bench = bench_of(folder, top)
        if bench is not None:
            totals[bench] += run_seconds(folder)
    if not totals:
        raise RunTimeError(f"no bench run under {top}")
    return dict(totals)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="sign-off output folders, such as build/signoff")
    arguments = parser.parse_args()
    totals = defaultdict(float)
    try:
        for folder in arguments.folders:
            for bench, seconds in summed(folder).items():
                totals[bench] += seconds
    except RunTimeError as error:
        print(f"run_time: {error}", file=sys.stderr)
        return 1
    for bench, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"{bench:28s} {seconds / 60:8.1f} min")
    print(f"summed run time: {sum(totals.values()) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
