# Proportional step for the tracking bandwidth

## Design

The proportional capacitor of each bank is a varactor on its own capacitive divider. A 2.1 fF
cap_cmim couples the ring node to the divider node, a second cap_cmim of the same size shunts it
to ground, and the varactor fingers (sg13_lv_nmos, 0.22 um by 0.13 um each) sit on the divider
node. One finger is one unit. The two segments weigh two and three units, so the segment codes
1, 2 and 3 switch in 2, 3 and 5 units with each decision. The logic selects the code from the
band.

| Bands | Segment code | Units |
|---|---|---|
| 0 to 6 | 1 | 2 |
| 7 to 50 | 2 | 3 |
| 51 to 63 | 3 | 5 |

The register override of the GAIN register still replaces the band's code.

## Target

A scan of the model at N = 31 and typical, with the proportional terms of the fitted ring
scaled and every other block figure measured, gave a tracking bandwidth that grows about as the
square of the step (0.24 MHz at 22 ppm, 3.58 MHz at 177 ppm). The row's 2 to 4.5 MHz then needs
about 132 to 198 ppm, so the step is aimed at 150 ppm. The previous bank gave 28.1 ppm a unit at
band 0 with 1 to 3 units, which left the loop at 0.20 to 0.44 MHz (see the note on the tracking
bandwidth).

The unit was raised in two ways. The divider's shunt capacitor went from 1.9 um to 1.14 um sides
(about 5.7 fF to 2.1 fF), so more of the varactor's change reaches the ring node, which gave 2.3
times the unit. Each finger was then widened from 0.15 um to 0.22 um, which gave 1.25 times more.
The unit is now 2.9 to 3.2 times the former one at bands 0 and 63 at every corner.

## Measured steps

The steps are the `prop_step_ppm_b<band>_s<code>` figures of the oscillator bench
(`signoff sim signoff/sentry.toml dco --corner tt --schematic`, then `ss` and `ff`), at fine
code 0, in ppm. Each cell gives codes 1, 2 and 3. The last column is the step of the code that
the logic selects.

| Band | tt | ss | ff | Selected, tt / ss / ff |
|---|---|---|---|---|
| 0 | 161 / 237 / 377 | 159 / 234 / 374 | 188 / 274 / 432 | 161 / 159 / 188 |
| 4 | 152 / 223 / 355 | 147 / 216 / 346 | 187 / 271 / 425 | 152 / 147 / 187 |
| 8 | 161 / 235 / 372 | 138 / 203 / 325 | 164 / 239 / 375 | 235 / 203 / 239 |
| 12 | 150 / 218 / 346 | 136 / 199 / 317 | 163 / 237 / 373 | 218 / 199 / 237 |
| 16 | 127 / 186 / 295 | 121 / 177 / 284 | 141 / 208 / 336 | 186 / 177 / 208 |
| 20 | 118 / 173 / 275 | 107 / 156 / 246 | 126 / 184 / 292 | 173 / 156 / 184 |
| 24 | 114 / 167 / 265 | 106 / 156 / 248 | 121 / 177 / 278 | 167 / 156 / 177 |
| 28 | 112 / 163 / 258 | 97 / 142 / 226 | 121 / 176 / 276 | 163 / 142 / 176 |
| 32 | 94 / 138 / 220 | 90 / 132 / 211 | 112 / 163 / 257 | 138 / 132 / 163 |
| 36 | 102 / 148 / 234 | 85 / 125 / 200 | 107 / 156 / 248 | 148 / 125 / 156 |
| 40 | 90 / 132 / 210 | 76 / 112 / 179 | 94 / 137 / 218 | 132 / 112 / 137 |
| 44 | 76 / 111 / 176 | 79 / 116 / 185 | 94 / 137 / 216 | 111 / 116 / 137 |
| 48 | 89 / 131 / 207 | 72 / 105 / 168 | 88 / 128 / 202 | 131 / 105 / 128 |
| 52 | 76 / 112 / 178 | 66 / 97 / 155 | 77 / 111 / 173 | 178 / 155 / 173 |
| 56 | 77 / 112 / 179 | 63 / 93 / 149 | 76 / 110 / 174 | 179 / 149 / 174 |
| 60 | 65 / 96 / 152 | 58 / 86 / 137 | 75 / 110 / 174 | 152 / 137 / 174 |
| 63 | 72 / 105 / 168 | 59 / 87 / 140 | 73 / 106 / 167 | 168 / 140 / 167 |

## Choice of the band ranges

Three levels 1.5 and 1.67 times apart cannot hold 150 ppm within plus or minus 20 % (a window
1.5 wide) at every band, and at one band the fast step is 1.14 to 1.29 times the slow one, so no
mapping holds any such window at every band and corner. The ranges were therefore set from the
bands that the loop can reach and from the model's bandwidth. With the 100 MHz reference,
N = 16 to 31 puts the ring between 1.6 and 3.1 GHz, which the band tables of the same runs place
on bands 7 to 40 at typical, 0 to 28 at slow and 17 to 57 at fast (a band counts when its fine
span touches that range).

A first mapping (two units up to band 16, three up to band 50) held every reachable step at
typical and slow within 150 ppm plus or minus 20 %. The model bench at typical then gave 2.2 to
3.2 MHz for N = 16 to 25 but 1.56 to 1.80 MHz for N = 26 to 31, which sit on bands 8 to 15 where
the fitted ring gave 111 to 126 ppm. The bandwidth needs more than 150 ppm at the high ratios,
because the ring's timing error a reference period grows with N. Three units from band 7 on give
165 to 187 ppm there in the fitted ring and put every N within the row (see the note on the
tracking bandwidth).

On the reachable bands the selected step is 132 to 235 ppm at typical and 142 to 203 ppm at
slow. At fast the measured bands give 128 to 184 ppm, and bands 17 to 19, between the measured
bands 16 and 20, about 190 to 200 ppm. The high ends lie on bands 7 to 16, where the model wants
the larger step. Bands 0 to 6 are reached only at slow, by N = 27 to 31, and keep two units
(147 to 159 ppm). Near the crossing of three and five units at fast the step is expected near
120 ppm at band 50 and 180 ppm at band 51. The model was run at typical only, so the slow and
fast bandwidths with these steps are not yet known.

## Measurement spread

Each step is the difference of the prop run and the fine code 0 run of the same band, each over
3.5 cycles. An error in the fine code 0 run shifts the three codes of a band together, which is
seen at typical where band 44 reads 15 % below band 48 for every code and band 36 above band 32.
The spread is therefore about 10 to 15 ppm, close to the margins above, and the bands between
the measured ones are interpolated. A longer window for these runs would narrow it.

## Stress

The bench judges the lv stress on the band sweep, where the proportional path is off. With the
smaller shunt the divider node carries more of the ring's swing, so all five units were also
switched in at fast (2.625 V, 1.26 V, -40 C) at bands 0, 32 and 63, fine 0 and 255, in a hand
run of the bench's deck with its stress reading. The largest voltage across any lv device was
1.269 V (limit 1.32 V) and no junction was forward-biased by more than 9 mV.

## Whole loop

The transistor loop at typical with this bank and mapping (`signoff sim signoff/sentry.toml loop
--corner tt --schematic`, N = 31 from band 8, 17.9 CPU minutes) started 61.4 ps off and ended at
11.8 ps, 9.8 ppm from the target, at 39.4 mW. The model agreement was 20 %, at its limit.

## Later change

The segments of two and three units chosen by band were replaced by four binary segments chosen
by ratio and band (`doc/notes/prop-segment-table.md`).
