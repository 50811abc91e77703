* cap_x: C 0.1600 pF differential, array 0.3000 pF per side
.subckt cap_x p n vss
XUp0 p vss cap_cmim w=10.000u l=10.000u
XUp1 p vss cap_cmim w=ten l=10.000u
.ends cap_x
