* oscillator operating point, every rail up and every code at 0
.include benches/dco/testbench.sp

.control
op
print all
.endc
.end
