#!/bin/bash
# Logic bench: the controller in the real-number model, in Icarus
set -u

dir="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$dir"

# compile both testbenches
for top in logic_tb logic_reset_tb; do
    echo "logic: compiling $top"
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$dir/$top.vvp" -s "$top" \
            tests/logic/logic_tb.sv model/sar_adc_model.sv rtl/*.sv > "$dir/$top.compile.log" 2>&1; then
        cat "$dir/$top.compile.log"
        echo "logic: FAILED, $top does not compile"
        exit 1
    fi
done

# Run each testbench, hiding its summary until the run has ended cleanly.
summary='^[a-z_]+ = [0-9]+$'
for top in logic_tb logic_reset_tb; do
    echo "logic: running $top"
    vvp -N "$dir/$top.vvp" +run_dir="$dir" 2>&1 | tee "$dir/$top.log" | grep -Ev "$summary"
    status=${PIPESTATUS[0]}
    if [ "$status" -ne 0 ]; then
        echo "logic: FAILED, $top exited with status $status"
        exit 1
    fi
done

# Print the figures only when every one of them is there.
figures=(logic_tb:checks logic_tb:failures logic_reset_tb:resets logic_reset_tb:resets_in_calibration
         logic_reset_tb:samples logic_reset_tb:unknown_outputs)
for entry in "${figures[@]}"; do
    if [ "$(grep -Ec "^${entry#*:} = [0-9]+$" "$dir/${entry%%:*}.log")" -ne 1 ]; then
        echo "logic: FAILED, ${entry%%:*} printed no single ${entry#*:} line"
        exit 1
    fi
done
for entry in "${figures[@]}"; do
    grep -E "^${entry#*:} = [0-9]+$" "$dir/${entry%%:*}.log"
done
