.subckt adc_core vinp vinn vref track arm start ctl_p0 ctl_p1 ctl_p2 ctl_p3 ctl_p4 ctl_p5 ctl_p6 ctl_p7 ctl_p8 ctl_p9 ctl_p10 ctl_p11 ctl_p12 ctl_p13 ctl_p14 ctl_p15 ctl_p16 ctl_n0 ctl_n1 ctl_n2 ctl_n3 ctl_n4 ctl_n5 ctl_n6 ctl_n7 ctl_n8 ctl_n9 ctl_n10 ctl_n11 ctl_n12 ctl_n13 ctl_n14 ctl_n15 ctl_n16 phase level lap vdd vss

* SAMPLING SWITCHES
* Each side's dummy hangs on the other input, so hold leakage is common mode.
Xswitch_p vinp top_p vinn track vdd vss bootstrap_switch
Xswitch_n vinn top_n vinp track vdd vss bootstrap_switch

* ARRAYS
Xarray_p top_p bot_p0 bot_p1 bot_p2 bot_p3 bot_p4 bot_p5 bot_p6 bot_p7 bot_p8 bot_p9 bot_p10 bot_p11 bot_p12 bot_p13 bot_p14 bot_p15 bot_p16 botc_p vss cdac
Xarray_n top_n bot_n0 bot_n1 bot_n2 bot_n3 bot_n4 bot_n5 bot_n6 bot_n7 bot_n8 bot_n9 bot_n10 bot_n11 bot_n12 bot_n13 bot_n14 bot_n15 bot_n16 botc_n vss cdac

* SAMPLING-EDGE DELAY
* Arm, the lift and the compensation group wait for track_late, at least 1.25 ns after track
* falls even at fast_hot, so both switch gates are low before the starving channels form or
* the top plates move.
Xdelay1 track_d1 track vdd vss sg13g2_dlygate4sd3_1
Xdelay2 track_d2 track_d1 vdd vss sg13g2_dlygate4sd3_1
Xdelay3 track_d3 track_d2 vdd vss sg13g2_dlygate4sd3_1
Xdelay4 track_d4 track_d3 vdd vss sg13g2_dlygate4sd3_1
Xdelay5 track_late track_d4 vdd vss sg13g2_dlygate4sd3_1
Xarm_gate arm_core track_late arm vdd vss sg13g2_nor2b_1   ; arm and not track_late
Xlift_p lift_p ctl_p0 track_late vdd vss sg13g2_or2_1
Xlift_n lift_n ctl_n0 track_late vdd vss sg13g2_or2_1

* COMMON-MODE DROP
* bot5 and bot7 hold vref while tracking and fall to vss with the lift, so the top plates
* rise by 80 of 512 units and the ring works at about 0.65 V. The drop path has one stage
* more than the lift's, so the larger lift always leads and no plate dips below its input.
Xtrack_lateb track_lateb track_late vdd vss sg13g2_inv_1
Xdrop_p5 drop_p5 ctl_p5 track_lateb vdd vss sg13g2_and2_1
Xdrop_p7 drop_p7 ctl_p7 track_lateb vdd vss sg13g2_and2_1
Xdrop_n5 drop_n5 ctl_n5 track_lateb vdd vss sg13g2_and2_1
Xdrop_n7 drop_n7 ctl_n7 track_lateb vdd vss sg13g2_and2_1

* BOTTOM-PLATE DRIVERS
Xdriver_p0 lift_p bot_p0 vref vdd vss cdac_driver units=128
Xdriver_p1 ctl_p1 bot_p1 vref vdd vss cdac_driver units=105
Xdriver_p2 ctl_p2 bot_p2 vref vdd vss cdac_driver units=64
Xdriver_p3 ctl_p3 bot_p3 vref vdd vss cdac_driver units=64
Xdriver_p4 ctl_p4 bot_p4 vref vdd vss cdac_driver units=32
Xdriver_p5 drop_p5 bot_p5 vref vdd vss cdac_driver units=32
Xdriver_p6 ctl_p6 bot_p6 vref vdd vss cdac_driver units=16
Xdriver_p7 drop_p7 bot_p7 vref vdd vss cdac_driver units=16
Xdriver_p8 ctl_p8 bot_p8 vref vdd vss cdac_driver units=8
Xdriver_p9 ctl_p9 bot_p9 vref vdd vss cdac_driver units=8
Xdriver_p10 ctl_p10 bot_p10 vref vdd vss cdac_driver units=4
Xdriver_p11 ctl_p11 bot_p11 vref vdd vss cdac_driver units=4
Xdriver_p12 ctl_p12 bot_p12 vref vdd vss cdac_driver units=2
Xdriver_p13 ctl_p13 bot_p13 vref vdd vss cdac_driver units=2
Xdriver_p14 ctl_p14 bot_p14 vref vdd vss cdac_driver units=1
Xdriver_p15 ctl_p15 bot_p15 vref vdd vss cdac_driver units=1
Xdriver_p16 ctl_p16 bot_p16 vref vdd vss cdac_driver units=1
Xdriver_n0 lift_n bot_n0 vref vdd vss cdac_driver units=128
Xdriver_n1 ctl_n1 bot_n1 vref vdd vss cdac_driver units=105
Xdriver_n2 ctl_n2 bot_n2 vref vdd vss cdac_driver units=64
Xdriver_n3 ctl_n3 bot_n3 vref vdd vss cdac_driver units=64
Xdriver_n4 ctl_n4 bot_n4 vref vdd vss cdac_driver units=32
Xdriver_n5 drop_n5 bot_n5 vref vdd vss cdac_driver units=32
Xdriver_n6 ctl_n6 bot_n6 vref vdd vss cdac_driver units=16
Xdriver_n7 drop_n7 bot_n7 vref vdd vss cdac_driver units=16
Xdriver_n8 ctl_n8 bot_n8 vref vdd vss cdac_driver units=8
Xdriver_n9 ctl_n9 bot_n9 vref vdd vss cdac_driver units=8
Xdriver_n10 ctl_n10 bot_n10 vref vdd vss cdac_driver units=4
Xdriver_n11 ctl_n11 bot_n11 vref vdd vss cdac_driver units=4
Xdriver_n12 ctl_n12 bot_n12 vref vdd vss cdac_driver units=2
Xdriver_n13 ctl_n13 bot_n13 vref vdd vss cdac_driver units=2
Xdriver_n14 ctl_n14 bot_n14 vref vdd vss cdac_driver units=1
Xdriver_n15 ctl_n15 bot_n15 vref vdd vss cdac_driver units=1
Xdriver_n16 ctl_n16 bot_n16 vref vdd vss cdac_driver units=1

* COMPENSATION GROUPS
* Each tracks on its own input, then joins the rest of its bot1 half.
Xcompensation_p ctl_p1 botc_p vinp track_late vref vdd vss cdac_comp
Xcompensation_n ctl_n1 botc_n vinn track_late vref vdd vss cdac_comp

* REFERENCE DECOUPLING
* 13.5 pF holds vref within a few mV through the largest step; the bench's 10 ohm recharges it.
XCdecouple0 vref vss cap_cmim w=30u l=30u
XCdecouple1 vref vss cap_cmim w=30u l=30u
XCdecouple2 vref vss cap_cmim w=30u l=30u
XCdecouple3 vref vss cap_cmim w=30u l=30u
XCdecouple4 vref vss cap_cmim w=30u l=30u
XCdecouple5 vref vss cap_cmim w=30u l=30u
XCdecouple6 vref vss cap_cmim w=30u l=30u
XCdecouple7 vref vss cap_cmim w=30u l=30u
XCdecouple8 vref vss cap_cmim w=30u l=30u
XCdecouple9 vref vss cap_cmim w=30u l=30u

* COMPARATOR
Xring top_p top_n arm_core start tap_x tap_y vdd vss epc_ring
Xsampler tap_x tap_y start phase level lap vdd vss epc_sampler
.ends adc_core
