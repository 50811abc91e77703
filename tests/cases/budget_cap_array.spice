* cap_x: C 0.1600 pF differential, array 0.3000 pF per side
* budget test case: two 10 um units and a 5 um trim per side
.subckt cap_x p n vss
XUp0 p vss cap_cmim w=10.000u l=10.000u
XUp1 p vss cap_cmim w=10.000u l=10.000u
XTp p vss cap_cmim w=5.000u l=5.000u
XUn0 n vss cap_cmim w=10.000u l=10.000u
XUn1 n vss cap_cmim w=10.000u l=10.000u
XTn n vss cap_cmim w=5.000u l=5.000u
.ends cap_x
