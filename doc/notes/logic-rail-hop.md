# Band hop from a held rail

## Failure

With the four-segment proportional table, the logic bench's cold start at N = 16 on the fast ring
(cold_n16_ff) did not lock within 25 us. The search left the ring a little beyond the fine span,
and the fine code went to its rail. An acquisition hop followed only a slip of two divided edges
after the code had touched its rail, and a residual of under 0.1 % beyond the rail takes thousands
of cycles to slip two edges, so the loop sat on the rail until the run ended (logic bench, tt,
clean-clone CI run of revision 7eceba7).

## Fix

In acquisition, an integral held on either rail for 256 reference cycles without a slip also hops
the band (rtl/loop_filter.sv, RAIL_CYCLES). It lands one band's worth of fine codes (HOP_SPAN)
off the rail it left, as a tracking hop does, rather than at mid-span, so a target just beyond the
rail is reached from the near side. From half a period of phase error, a target more than 23 codes
inside the new span at 85 ppm a code brings the phase back within the 256 cycles, so the count does
not hop again before the loop has pulled in. Leaving the rail, a slip or any hop restarts the
count. The RTL tests cover both rails, the restart, and a hop blocked at band 0, which raises cal_fail.

## Result

cold_n16_ff now locks at cycle 2,271 (22.7 us). The case with the least fine span
(least_span_wide_residual) locks at cycle 2,590 against 3,228 before, still after the bench's
2,500 cycles, so it stays a listed miss. The model bench's rows are unchanged at tt, ss and ff
(cold start 21.0, 20.6 and 19.8 us at worst, tracking bandwidth 2.42 to 3.91, 2.20 to 2.81 and
2.35 to 3.53 MHz; `signoff sim` logic and model benches, schematic, revision 5a25b71 with the
corrected polarity check of 21c4f40).

## Polarity check

The polarity case runs at more than one ratio, and its check collected the segment code by band
group alone, so it reported two codes in group 8 where the ratio had changed. It now checks the
code in every cycle against the generated table by ratio and band group.
