# Detector offset with the divider's own output stage

## Seen

The model's detector deck sized the sampler's offset against a divided clock from a CML stage
standing in for the divider (about 1.56 kohm loads, half-period pulses). The divider's retimer
slave drives the detector through about 795 ohm with a pulse of two ring periods (0.65 ns at
3.1 GHz). Benches with different divided clocks read offsets from -3.3 to 5.6 ps, and the settling
run at the slow and cold crossing missed lock_corners with an offset of 5.64 ps (see the note on
that run). The divider bench loaded divp and divn with two follower stages in place of the
detector and the converter.

## Fix

The detector deck of the model's block measurements (`benches/model/detector.sp`) now includes
the divider testbench and clocks the detector from the whole divider, fed by the tap's Thevenin
source at 3.1 GHz. The divider runs at N = 16, and the reference runs at the divided rate, so
each comparison costs half a reference period of N = 31. The pulse stays two input periods wide
at every ratio (divider bench at tt). The input frequency is set so that every divided period is
1 ps longer than the reference's, and the divided edge slides through the reference in one run.
The same run gives the divider's delay with its loop loads, which the lockstep bench uses.

The reference buffer's first edge after its operating point reaches the detector late, by 2.8 ps
at tt and 47 ps at ss, so the first comparison of the sweep is dropped and the lag is taken from
the buffer's second edge. A sweep whose skews jump by more than 2.5 steps fails, since its turn
is not resolved.

The divider testbench (`benches/divider/divider_tb.sp`) now carries the real bbpd and cml2cmos
on divp and divn, with the top level's wire loads. The divider bench holds refp and refn at their
CML levels through rppd resistors. With both converters on the divided clock the operating point
goes to NaN unless the bias cell starts from its own solution (given as `.ic` lines, as in the
settling bench). At ss it also stops on the detector's slave, whose metastable point is then
removed by holding sp at vdd.

## Measured

Detector offset from the block measurements of the lockstep bench (schematic, 1 ps steps from
-5 to 5 ps):

| Corner | Offset (ps) | Metastable window (ps) | Run |
|---|---|---|---|
| tt | 0.42 | 0 | `lockstep`, tt |
| ss | -1.65 | 0 | `lockstep`, ss |
| ff | 1.49 | 0 | `lockstep`, ff |
| ss_cold | 1.45 | 0 | the bench's detector runs by hand with the crossing's header |

The offset stays under the 5 ps that the loop allows at every corner, so the bbpd is unchanged.
