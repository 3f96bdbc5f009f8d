#!/bin/bash
# OpenROAD flow of dinsplit_ctrl to a routed layout, with its violations and slack
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [[ -z $work ]]; then
    echo "usage: flow/run.sh WORK_FOLDER (or set SIGNOFF_DIR)" >&2
    exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$work/results/ihp-sg13g2/dinsplit_ctrl/base
reports=$work/reports/ihp-sg13g2/dinsplit_ctrl/base
figures=$work/figures

fail() {
    echo "flow: $1" >&2
    exit 1
}

# Flow
# Yosys's abc can hang where TMPDIR is long and TERM is unset, so TMPDIR is /tmp.
# Under the project's make -j the flow's own make would inherit the job server and
# start its stages out of order, so the parent make's flags are dropped. The flow
# gets one thread, as every other run of the sign-off, which runs them side by side.
rm -rf "$work"/{logs,objects,reports,results} "$figures"
mkdir -p "$figures"
(
    cd "$work"
    export WORK_HOME=$work NUM_CORES=1 OR_SEED=1 TMPDIR=/tmp
    unset MAKEFLAGS MFLAGS MAKELEVEL
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish
) >"$work/flow.log" 2>&1 || fail "the flow stopped; see $work/flow.log"

# Figures
export FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_OUT=$figures
openroad -no_init -exit -threads 1 "$root/flow/violations.tcl" >"$figures/violations.log" 2>&1 ||
    fail "the layout check stopped; see $figures/violations.log"
FLOW_CORNER=slow FLOW_LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    openroad -no_init -exit -threads 1 "$root/flow/timing.tcl" >"$figures/slow.log" 2>&1 ||
    fail "timing at the slow corner stopped; see $figures/slow.log"
FLOW_CORNER=fast FLOW_LIB=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_init -exit -threads 1 "$root/flow/timing.tcl" >"$figures/fast.log" 2>&1 ||
    fail "timing at the fast corner stopped; see $figures/fast.log"

# A figure that is missing or not a number stops the run before anything is printed
python3 - "$figures" <<'EOF' || fail "a figure could not be read from $figures"
import math
import sys
from pathlib import Path

folder = Path(sys.argv[1])


def read(name, keys):
    values = dict(line.split() for line in (folder / name).read_text().splitlines() if line.strip())
    found = [float(values[key]) for key in keys]
    # An unconstrained design reports a slack near 1e30
    if not all(math.isfinite(value) and abs(value) < 1e6 for value in found):
        raise ValueError(f"{name}: {values}")
    return found


violations = sum(read("violations", ["markers", "antennas", "unrouted"]))
slow_setup, slow_hold = read("slow.slack", ["setup", "hold"])
fast_setup, fast_hold = read("fast.slack", ["setup", "hold"])
print(f"violations = {int(violations)}")
print(f"setup_slack_ns = {min(slow_setup, fast_setup):.3f}")
print(f"hold_slack_ns = {min(slow_hold, fast_hold):.3f}")
EOF
