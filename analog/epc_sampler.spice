.subckt epc_sampler tap_x tap_y start phase level lap vdd vss

* OUTPUT BUFFERS
Xlevel level tap_x vdd vss sg13g2_buf_1
Xlap lap tap_y vdd vss sg13g2_buf_1

* PRESET PULSE
* The flop is cleared by a short pulse when start rises, not held in reset while start is
* low, because the logic reads phase during the reset half-cycle.
Xd1 start_d1 start vdd vss sg13g2_inv_1
Xd2 start_d2 start_d1 vdd vss sg13g2_inv_1
Xd3 start_d3 start_d2 vdd vss sg13g2_inv_1
Xd4 start_d4 start_d3 vdd vss sg13g2_inv_1
Xd5 start_late_b start_d4 vdd vss sg13g2_inv_1
Xpreset preset_b start start_late_b vdd vss sg13g2_nand2_1

* PHASE FLOP
Xgate clock tap_y start vdd vss sg13g2_and2_1
Xflop phase phase_b clock tap_x preset_b vdd vss sg13g2_dfrbp_1
.ends epc_sampler
