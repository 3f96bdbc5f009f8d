#!/bin/bash
# Sequencer benches in Icarus: around the model from this corner's block runs, and the reset test
set -u

fail() {
    echo "logic: $*" >&2
    exit 1
}

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
folder=$(cd "$SIGNOFF_DIR" && pwd) || fail "no folder $SIGNOFF_DIR"
parameters=$folder/dinsplit_model.params

# model parameters
rm -f "$parameters"
python3 model/parameters.py "$folder" > "$folder/parameters.log" 2>&1 ||
    fail "the model's block runs failed; see $folder/parameters.log"
[ -s "$parameters" ] || fail "parameters.py wrote no $parameters"

# benches
iverilog -g2012 -Wall -s ctrl_bench -DPARAMETER_FILE="\"$parameters\"" -o "$folder/ctrl_bench.vvp" \
    model/ctrl_bench.sv model/dinsplit_model.sv rtl/dinsplit_ctrl.sv > "$folder/ctrl_bench.compile.log" 2>&1 ||
    fail "ctrl_bench does not compile; see $folder/ctrl_bench.compile.log"
iverilog -g2012 -Wall -s ctrl_reset -o "$folder/ctrl_reset.vvp" \
    model/ctrl_reset.sv rtl/dinsplit_ctrl.sv > "$folder/ctrl_reset.compile.log" 2>&1 ||
    fail "ctrl_reset does not compile; see $folder/ctrl_reset.compile.log"

# Each bench must end normally and print its own figure once, and no other line of that form.
figure() {
    local bench=$1 name=$2 log=$folder/$1.log lines
    (cd "$folder" && vvp -n "$bench.vvp") > "$log" 2>&1 || fail "$bench stopped with an error; see $log"
    lines=$(grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$log")
    [[ $lines =~ ^$name\ =\ [0-9]+$ ]] || fail "$bench printed no single '$name' line; see $log"
    echo "$lines"
}

failures=$(figure ctrl_bench failures) || exit 1
unknown_outputs=$(figure ctrl_reset unknown_outputs) || exit 1
echo "$failures"
echo "$unknown_outputs"
