.subckt tiny vdd vss a b nb
xleft vdd vss a nb leaf size=2
xright vdd vss b nb leaf size=3 $ one more finger and one more emitter
xr a b vss rppd w=1u l=10u b=0
xc a vss cap_cmim w=10u l=10u
xw a vss cparasitic c=5f
.ends tiny

.subckt leaf vdd vss out nb size=1
xm out nb e vss sg13_hv_nmos w={size*5u} l=1u
+ ng={size}
xq vdd out e vss npn13G2 Nx={size - 1} selft=0 dtemp=0
