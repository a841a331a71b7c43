.subckt epc_cell in out vin foot vdd vss
XMP out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u    ; fast rise, so more of the lap depends on the input
XMN out in mid vss sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0315p pd=0.88u ps=0.57u    ; minimum switch, source merged with the starving drain
XMS mid vin foot vss sg13_lv_nmos w=0.76u l=0.87u ad=0.128p as=0.22p pd=1.03u ps=2.1u    ; W*L 0.66 um2, the starving share of a 2.5 mV offset budget; not longer, because fast_hot then collapses early
.ends epc_cell
