#!/bin/sh
set -e

work="${SIGNOFF_DIR:-build/trim}"
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/licq_trim_tb.vvp" tests/rtl/licq_trim_tb.sv rtl/licq_trim.sv
vvp -n "$work/licq_trim_tb.vvp"
