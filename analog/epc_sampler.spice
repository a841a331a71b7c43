.subckt epc_sampler tap_x tap_y start phase level lap vdd vss

* OUTPUT BUFFERS
XMLv1p lb tap_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum, toggles every lap
XMLv1n lb tap_x vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum, toggles every lap
XMLv2p level lb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u       ; wire and one logic input
XMLv2n level lb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; wire and one logic input
XMLp1p yb tap_y vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum, toggles every lap
XMLp1n yb tap_y vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; minimum, toggles every lap
XMLp2p lap yb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u         ; wire and the counter's kit buffer
XMLp2n lap yb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u      ; wire and the counter's kit buffer
Cwlb lb vss 0.5f                                      ; wire estimate
Cwyb yb vss 0.5f                                      ; wire estimate

* CLOCK GATE
* Both taps sit high in the reset pattern, so the clock edge that start itself makes
* loads phase with 1. That edge is the preset, and the flop needs no reset pulse that
* would cost charge on every comparison.
XMGpa clockb tap_y vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u       ; minimum, clocked every lap
XMGps clockb start vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u       ; minimum
XMGna clockb tap_y gmid vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0315p pd=0.88u ps=0.57u      ; minimum, stack merged
XMGns gmid start vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0315p as=0.0435p pd=0.57u ps=0.88u         ; minimum, stack merged
XMGip clock clockb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u       ; four pass gates
XMGin clock clockb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u       ; four pass gates

* PHASE FLOP
* Static master-slave pair of minimum devices. The kit gate and flop drew about a third
* of the charge of a lap, most of it in their clock buffers.
XMM1n tap_x clockb master vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u     ; master pass gate, open while clock low
XMM1p tap_x clock master vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u      ; master pass gate, open while clock low
XMM2p masterb master vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u      ; master inverter
XMM2n masterb master vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u      ; master inverter
XMM3p masterf masterb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u      ; weak master feedback
XMM3n masterf masterb vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u      ; weak master feedback
XMM4n masterf clock master vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; master hold gate
XMM4p masterf clockb master vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   ; master hold gate
XMS1n masterb clock slave vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u     ; slave pass gate, open while clock high
XMS1p masterb clockb slave vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u    ; slave pass gate, open while clock high
XMS2p phase slave vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u            ; drives the wire and one logic input
XMS2n phase slave vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u         ; drives the wire and one logic input
XMS3p slavef phase vdd vdd sg13_lv_pmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u         ; weak slave feedback
XMS3n slavef phase vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u         ; weak slave feedback
XMS4n slavef clockb slave vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u     ; slave hold gate
XMS4p slavef clock slave vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u      ; slave hold gate
Cwck clock vss 0.5f                                   ; wire estimate
Cwckb clockb vss 0.5f                                 ; wire estimate
.ends epc_sampler
