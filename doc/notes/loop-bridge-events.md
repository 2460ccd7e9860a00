# Time step collapse at the logic's bridge events

## Seen

The loop testbench stopped with "Timestep too small" in the bias core's diode HBT about 0.5 ns
after the first divided edge. The settling testbench stopped the same way about 0.6 ns after
reference edges, at 312 ns, whatever its time step, solver method or tolerances.

## Cause

The instant matches the divided clock reaching the logic through cml2cmos and its adc_bridge.
The named device was a victim: no block changes state there. With the divided clock's bridge
taken out, the same deck ran at the default tolerances. A reltol of 1e-4 also passed, but
doubled the time steps.

## Fix

The logic's divided-clock input is tied low in both loop testbenches, since only the band
search and the frequency monitor read it and neither is built. cml2cmos stays in the loop as the
divider's load. XSPICE lowers trtol to 1 when A devices are present; `.option xtrtol=7`
restores the default, which gave the same phase within the time step. The bridge on the divided
clock must come back with the band search, and this note with it.

## Divided clock bridged again

Both loop testbenches now bridge the divided clock into the logic, which the band search, the
lock detector and the monitor read. The stops that followed came at the divided edges at the
detector, 8 to 46 ps after the reference edge, with no digital event near them (see the notes
on the loop's and the settling run's time steps), and they are avoided by breakpoints about those
edges rather than by removing the bridge.
