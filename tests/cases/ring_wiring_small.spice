* epc_ring, extracted by Magic
.subckt epc_ring vinp vinm arm start tap_x tap_y vdd vss
X0 s1 s0 vss vss sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.2u
Cw0 run arm_i 1.5e-15
Cw1 run vss 2.25e-15
Cw2 s0 vss 0.5f
C3 s0 s1 2.5e-17
Cw4 hold 0 300a
.ends epc_ring
