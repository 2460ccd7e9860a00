set -euo pipefail
out="${SIGNOFF_DIR:?}"
iverilog -g2012 -Wall -o "$out/reset.vvp" -s reset_tb rtl/loop_filter.sv rtl/pll_ctrl.sv benches/reset/reset_tb.sv
vvp -n "$out/reset.vvp"
