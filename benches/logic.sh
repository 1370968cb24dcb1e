#!/bin/sh
set -e

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

iverilog -g2012 -Wall -I . -s sialo_logic_tb -o "$work/logic.vvp" \
  rtl/sialo_test.sv model/sialo_model.sv tests/rtl/sialo_test_tb.sv benches/logic.sv
vvp -n "$work/logic.vvp"
