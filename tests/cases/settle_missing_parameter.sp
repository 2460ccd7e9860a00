* settling fragment that uses a reference delay that nothing sets
.include benches/settle/supplies.sp
vrefsrc refsrc 0 pulse(0 {vddl} {ref_delay} 150p 150p 4.85n 10n)
vbreak breakpoints 0 pulse(0 1 {comparison - 50p} 10p 10p 80p 10n)
rbreak breakpoints 0 1meg
