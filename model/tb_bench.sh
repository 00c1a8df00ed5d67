#!/usr/bin/env bash
# ==============================================================================
# tb_bench.sh  Self-checking model testbench in Icarus
# ==============================================================================
set -euo pipefail

folder=${SIGNOFF_DIR:-build/model}
mkdir -p "$folder"
log=$folder/tb_por.log

iverilog -g2012 -o "$folder/tb_por.vvp" model/por.sv model/tb_por.sv > "$log" 2>&1
vvp -n "$folder/tb_por.vvp" >> "$log" 2>&1

# both counts, or the run did not finish
figures=$(grep -E '^(checks|failures) = [0-9]+$' "$log" || true)
if [ "$(printf '%s\n' "$figures" | grep -c ' = ')" -ne 2 ]; then
    echo "tb_bench.sh: testbench did not finish, see $log" >&2
    exit 1
fi
printf '%s\n' "$figures"
