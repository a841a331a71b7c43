.subckt epc_cell in out vin foot vdd vss
XMP out in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u    ; plain pull-up, rise well below the starved fall
XMN out in mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u    ; switch, small drop next to the starving device
XMS mid vin foot vss sg13_lv_nmos w=0.805u l=0.82u ad=0.2335p as=0.2335p pd=2.19u ps=2.19u    ; W*L 0.66 um2 for 2.5 mV offset, long for low threshold at 0.75 V
.ends epc_cell
