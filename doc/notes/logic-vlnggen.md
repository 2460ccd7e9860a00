# vlnggen output name and exit status

## Seen

`ngspice vlnggen` with the SystemVerilog sources wrote its library as a hidden file named `.so`
and its object folder as `_obj_dir`. When Verilator stopped on a lint warning the command still
exited with status 0.

## Cause

The vlnggen script names its output after the first argument that ends in `.v`, and finds none
among `.sv` files. It runs Verilator through the ngspice `shell` command and quits without passing
the status on. Verilator also stops on warnings, and a plain integer given with `-G` to a
parameter declared `logic [7:0]` raised WIDTHTRUNC.

## Fix

The make rule builds each configuration in its own folder, checks that `.so` exists and renames
it to `pll_cosim.so`. The reset-value parameters of `pll_ctrl` and `pll_cosim` are declared `int`
and cut to width inside, so `-GRESET_RATIO=15` passes cleanly.
