.subckt epc_sampler tap_x tap_y start phase level lap vdd vss

* OUTPUT BUFFERS
Xlevel level tap_x vdd vss sg13g2_buf_1               ; drives the logic input only
Xlap lap tap_y vdd vss sg13g2_buf_1                   ; drives the lap counter only

* PHASE FLOP
* Both taps sit high in the reset pattern, so the gated clock edge that start itself makes
* loads phase with 1. That edge is the preset, and the flop needs no reset pulse that
* would cost charge on every comparison.
Xgate clock tap_y start vdd vss sg13g2_and2_1         ; smallest gate, one flop clock
Xflop phase clock tap_x vdd vdd vss sg13g2_dfrbpq_1   ; reset tied off
.ends epc_sampler
