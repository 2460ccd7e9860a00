* oscillator operating point, every rail up and every code at 0
.include benches/dco/testbench.sp

* Direct Newton fails on the bias cell from a cold start at every corner, so this
* operating point is found by gmin stepping.
.options noopiter

.control
op
print all
.endc
.end
