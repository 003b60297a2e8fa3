#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1

cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
build=build/seq
mkdir -p "$build" || exit 1
rm -f "$build/antsw_seq_tb.vvp" "$build/antsw_seq_tb.log" "$build/antsw_model_tb.vvp" "$build/antsw_model_tb.log"

# COMPILE
# The kit's clock gate model is read in place, as a library.
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I tb -s antsw_seq_tb \
    -o "$build/antsw_seq_tb.vvp" \
    rtl/antsw_seq.sv tb/antsw_seq_tb.sv \
    -l "$cells/primitives.v" -l "$cells/sky130_fd_sc_hd.v"; then
  echo "run_seq: compilation failed" >&2
  exit 1
fi

# SIMULATE
vvp -n "$build/antsw_seq_tb.vvp" > "$build/antsw_seq_tb.log" 2>&1
status=$?
cat "$build/antsw_seq_tb.log"
if [ $status -ne 0 ]; then
  echo "run_seq: vvp exited with status $status" >&2
  exit 1
fi

# MODEL BENCH
# The sequencer drives the switch model, whose parameters are the committed
# tt set in rtl/antsw_model_tt.svh.
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I rtl -I tb -s antsw_model_tb \
    -o "$build/antsw_model_tb.vvp" \
    rtl/antsw_seq.sv rtl/antsw_model.sv tb/antsw_model_tb.sv \
    -l "$cells/primitives.v" -l "$cells/sky130_fd_sc_hd.v"; then
  echo "run_seq: model bench compilation failed" >&2
  exit 1
fi

vvp -n "$build/antsw_model_tb.vvp" > "$build/antsw_model_tb.log" 2>&1
status=$?
cat "$build/antsw_model_tb.log"
if [ $status -ne 0 ]; then
  echo "run_seq: model bench vvp exited with status $status" >&2
  exit 1
fi

# Every figure must be there exactly once.
for pair in failures:antsw_seq_tb unknowns:antsw_seq_tb model_failures:antsw_model_tb; do
  figure=${pair%%:*}
  log="$build/${pair##*:}.log"
  count=$(grep -c -E "^$figure = [0-9]+$" "$log")
  if [ "$count" -ne 1 ]; then
    echo "run_seq: expected one '$figure = N' line in $log, found $count" >&2
    exit 1
  fi
done
