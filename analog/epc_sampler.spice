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

* ARBITER
* Two cross-coupled NANDs take the rising taps. Whichever tap rises first pulls its
* own output low and locks out the other, and both outputs return high only once both
* taps are low again. The halves are identical and each tap also drives one output
* buffer, so the decision has no built-in skew. Both taps stay high through the reset
* pattern, so the last decision of a lap-limited race is held until the next start.
XMAxp wonx tap_x vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u      ; minimum
XMAxq wonx wony vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u       ; minimum
XMAxn wonx tap_x amx vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.063p pd=1.18u ps=0.72u         ; doubled for the series stack, merged
XMAxm amx wony vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.063p as=0.087p pd=0.72u ps=1.18u           ; doubled for the series stack, merged
XMAyp wony tap_y vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u      ; minimum
XMAyq wony wonx vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u       ; minimum
XMAyn wony tap_y amy vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.063p pd=1.18u ps=0.72u         ; doubled for the series stack, merged
XMAym amy wonx vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.063p as=0.087p pd=0.72u ps=1.18u           ; doubled for the series stack, merged

* PHASE LATCH
* Set by wonx, cleared by wony, and held while both are high, so phase moves only
* when the decision changes rather than on every lap. The latch also holds while start
* is low. Start falls a few gate delays after the lap edge that fires the limit, and the
* edges still in flight can then reach the taps again before the reset devices stop them,
* so a blind latch keeps the race that fired the limit.
XMSBp startb start vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   ; minimum, switches once a comparison
XMSBn startb start vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   ; minimum, switches once a comparison
XMPsp setq wonx psu vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0315p pd=0.88u ps=0.57u      ; minimum, stack merged
XMPse psu startb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0315p as=0.0435p pd=0.57u ps=0.88u     ; minimum, stack merged
XMPsq setq clrq vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u      ; minimum
XMPsn setq clrq psm vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0315p pd=0.88u ps=0.57u      ; minimum, stack merged
XMPsm psm wonx vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0315p as=0.0435p pd=0.57u ps=0.88u       ; minimum
XMPsh psm startb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0315p as=0.0435p pd=0.57u ps=0.88u     ; minimum, holds while start is low
XMPcp clrq wony pcu vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0315p pd=0.88u ps=0.57u      ; minimum, stack merged
XMPce pcu startb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0315p as=0.0435p pd=0.57u ps=0.88u     ; minimum, stack merged
XMPcq clrq setq vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u      ; minimum
XMPcn clrq setq pcm vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0315p pd=0.88u ps=0.57u      ; minimum, stack merged
XMPcm pcm wony vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0315p as=0.0435p pd=0.57u ps=0.88u       ; minimum
XMPch pcm startb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0315p as=0.0435p pd=0.57u ps=0.88u     ; minimum, holds while start is low
XMPop phase clrq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u        ; drives the wire and one logic input
XMPon phase clrq vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u     ; drives the wire and one logic input
.ends epc_sampler
