.subckt epc_cell in out vin foot vdd vss
XMP out in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u    ; plain pull-up, rise well below the starved fall
XMN out in mid vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u    ; switch, small drop next to the starving device
XMS mid vin foot vss sg13_lv_nmos w=0.66u l=1u ad=0.1914p as=0.1914p pd=1.9u ps=1.9u    ; W*L 0.66 um2 for 2.5 mV offset, long for low threshold at 0.75 V
.ends epc_cell
