set -euo pipefail
out="${SIGNOFF_DIR:?}"
iverilog -g2012 -Wall -o "$out/reset.vvp" -s reset_tb rtl/edge_counter.sv rtl/band_search.sv \
    rtl/lock_detect.sv rtl/freq_monitor.sv rtl/loop_filter.sv rtl/prop_table.sv \
    rtl/pll_ctrl.sv benches/reset/reset_tb.sv
vvp -n "$out/reset.vvp"
times > "$out/times.txt"
awk 'NR == 2 {
    split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "cpu_minutes = %.4f\n", (user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]) / 60
}' "$out/times.txt"
