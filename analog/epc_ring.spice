.subckt epc_ring vinp vinm arm start tap_x tap_y vdd vss

* CONTROL
Xarmb armb arm vdd vss sg13g2_inv_1         ; drives one inverter
Xarmi arm_i armb vdd vss sg13g2_inv_1         ; foot and eight gates, slow is fine
* Run and hold switch on every comparison, so they are minimum gates of our own
* rather than kit cells, whose larger devices draw more charge per edge.
XMBpa runb arm vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u           ; minimum
XMBps runb start vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u         ; minimum
XMBna runb arm bmid vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0315p pd=0.88u ps=0.57u          ; minimum, stack merged
XMBns bmid start vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0315p as=0.0435p pd=0.57u ps=0.88u         ; minimum, stack merged
XMRp run runb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u               ; two NAND start pins and ten reset gates
XMRn run runb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u            ; two NAND start pins and ten reset gates
XMHpa hmid armb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.063p pd=1.18u ps=0.72u             ; doubled for the series stack, merged
XMHps hold start hmid vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.063p pd=1.18u ps=0.72u           ; doubled for the series stack, merged
XMHna hold armb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u          ; minimum
XMHns hold start vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u         ; minimum

* FOOT
* The foot device is a shared source resistance. Both racing edges pull through it at
* once, so it lowers the common overdrive but leaves the difference between the two
* edges' currents undamped, like the tail of a pair, and it narrows the lap time across
* corners. A stronger foot shortens the lap but lowers the drift gain, and with it the
* weight of the starving devices against every other device in the offset.
XMF foot arm_i vss vss sg13_lv_nmos w=1.0u l=0.2u ad=0.29p as=0.29p pd=2.58u ps=2.58u    ; sets the lap, 1.89 ns at slow_cold as drawn
XMFP foot arm_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u     ; holds the starving sources high while disarmed

* RING
Xnand1 s15 run y1 vdd vss epc_nand
Xc0 y1 s0 vinm foot vdd vss epc_cell
Xc1 s0 s1 vinp foot vdd vss epc_cell
Xc2 s1 s2 vinm foot vdd vss epc_cell
Xc3 s2 s3 vinp foot vdd vss epc_cell
Xc4 s3 s4 vinm foot vdd vss epc_cell
Xc5 s4 s5 vinp foot vdd vss epc_cell
Xc6 s5 s6 vinm foot vdd vss epc_cell
Xc7 s6 s7 vinp foot vdd vss epc_cell
Xnand2 s7 run y2 vdd vss epc_nand
Xc8 y2 s8 vinp foot vdd vss epc_cell
Xc9 s8 s9 vinm foot vdd vss epc_cell
Xc10 s9 s10 vinp foot vdd vss epc_cell
Xc11 s10 s11 vinm foot vdd vss epc_cell
Xc12 s11 s12 vinp foot vdd vss epc_cell
Xc13 s12 s13 vinm foot vdd vss epc_cell
Xc14 s13 s14 vinp foot vdd vss epc_cell
Xc15 s14 s15 vinm foot vdd vss epc_cell

* RESET DEVICES
XMRy1 y1 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRy2 y2 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs1 s1 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs3 s3 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs5 s5 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs7 s7 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs9 s9 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs11 s11 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs13 s13 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs15 s15 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMDs0 s0 arm_i vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, pulls high while disarmed
XMRs0 s0 hold vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, pulls low while armed and waiting
XMDs2 s2 arm_i vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs2 s2 hold vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMDs4 s4 arm_i vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs4 s4 hold vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMDs6 s6 arm_i vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs6 s6 hold vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMDs8 s8 arm_i vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs8 s8 hold vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMDs10 s10 arm_i vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs10 s10 hold vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMDs12 s12 arm_i vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs12 s12 hold vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMDs14 s14 arm_i vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring
XMRs14 s14 hold vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum size, least load on the ring

* TAPS
* Both taps are minimum inverter pairs, so the slow starved fall on s3 and s11 draws
* little crowbar current and both mirror nodes see the same load.
XMTy1p ty s3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u       ; minimum, least crowbar
XMTy1n ty s3 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u       ; minimum, least crowbar
XMTy2p tap_y ty vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u       ; drives the sampler inputs
XMTy2n tap_y ty vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; drives the sampler inputs
XMTx1p tx s11 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u      ; minimum, least crowbar
XMTx1n tx s11 vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u      ; minimum, least crowbar
XMTx2p tap_x tx vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u       ; drives the sampler inputs
XMTx2n tap_x tx vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; drives the sampler inputs

.ends epc_ring
