.subckt epc_cell in out vin foot vdd vss
XMP out in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u    ; wide for a higher drift gain; at 0.8 um its mismatch weighed most in the offset at 1.08 V
XMN out in mid vss sg13_lv_nmos w=0.8u l=0.2u ad=0.232p as=0.168p pd=2.18u ps=1.22u    ; wide and longer than minimum, its lower threshold keeps the starving device saturated
XMS mid vin foot vss sg13_lv_nmos w=1.8u l=0.64u ad=0.302p as=0.522p pd=2.14u ps=4.18u    ; W*L 1.15 um2 at a 0.65 V gate, wide and short for a high gm/I, so every device off the starving path weighs less
.ends epc_cell
