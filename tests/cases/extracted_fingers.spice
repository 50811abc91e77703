* integrator, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.6p ps=3.2u w=5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.6p pd=3.2u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.6p ps=3.2u w=5u l=0.26u pre_layout=0
X3 a g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 a net_3_4 vss rhigh l=25u w=0.5u b=0
X5 net_3_4 b vss rhigh l=25u w=0.5u b=0
X6 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X7 vss net_7_8 vss rhigh l=25u w=0.5u b=0
X8 net_7_8 vss vss rhigh l=25u w=0.5u b=0
Cw3 net_3_4 vss 4e-15
Cw0 a b 1e-15
Cw1 net_5_6 a 2e-15
Cw2 net_5_6 vss 3e-15
Rfloat0 net_5_6 0 1e15
.ends cell
