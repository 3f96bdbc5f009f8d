#!/usr/bin/env bash
# model bench: block runs, the model in Icarus, the whole circuit at 10 GHz
set -euo pipefail
folder=${SIGNOFF_DIR:?no run folder from signoff}

python3 model/parameters.py "$folder"
python3 model/parameters.py --whole "$folder"

# The model reads its parameters by their default name in the run folder.
iverilog -g2012 -Wall -o "$folder/model_bench.vvp" model/dinsplit_model.sv model/model_bench.sv \
  > "$folder/iverilog.log" 2>&1
(cd "$folder" && vvp -n model_bench.vvp +out=model_gain.data > model_bench.log 2>&1)

python3 model/compare.py "$folder/model_gain.data" "$folder/whole.log"
