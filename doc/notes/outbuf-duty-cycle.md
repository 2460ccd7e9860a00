# Output buffer duty cycle under mismatch

The duty cycle row is judged by the outbuf bench, which drives the output buffer from the
oscillator itself. Its testbench holds the ring with its six banks and code drivers, the output,
divider and dummy taps, the followers that load the divider tap, the top level's 10 fF wires on
clkp and clkn, and 50 fF on each buffer output. The tap therefore carries the ring's own swing,
edges and mismatch, and every device of the ring, the taps, the bias and the buffer gets its own
mismatch in each sample.

## Method

The codes are the oscillator bench's preset for N = 31 at each corner: band 8 and fine 144 at tt,
band 0 and fine 181 at ss, band 18 and fine 69 at ff. Mismatch moved the ring by -2.0 to +0.2 %
from 3.1 GHz at these codes. A sample more than 0.3 % off is run again with the fine code moved
by the error, at most twice, and a code beyond the DAC moves one band. A ring still more than 1 %
off fails the run. The run is 12.5 ring periods at 50 steps a period, and the duty cycle is the
share of the last 8 periods in which outp lies above outn.

At tt, a first version of the bench without the retune gave duty cycles within 0.02 points of
the same samples at 200 steps a period, and within 0.01 points with 16 periods of settling in
place of 4.

## Results

`signoff sim signoff/sentry.toml outbuf --corner C` runs ten samples with seeds 1 to 10
(schematic, mismatch libraries of the kit).

| Corner | Duty cycle (%) | Sigma (points) | Tap duty cycle (%) | Swing, single-ended (mV) | Buffer current (mA) | CPU minutes a sample |
|---|---|---|---|---|---|---|
| tt | 48.41 to 51.25 | 1.01 | 48.22 to 51.40 | 401.8 to 438.8 | 2.42 to 2.64 | 0.05 to 0.11 |
| ss | 48.00 to 51.50 | 1.19 | 47.95 to 51.51 | 401.2 to 448.0 | 2.20 to 2.45 | 0.06 to 0.13 |
| ff | 48.73 to 51.03 | 0.86 | 48.51 to 51.21 | 403.2 to 433.5 | 2.66 to 2.87 | 0.09 to 0.21 |

The row (45 to 55 %) holds in every sample at every corner. The duty cycle at the tap spreads as
much as at the output, so the ring's and the tap's mismatch set it, and the buffer adds little.
The swing stays above 300 mV single-ended. The buffer draws up to 2.87 mA at ff, against its
2.5 mA at typical in the power budget.
