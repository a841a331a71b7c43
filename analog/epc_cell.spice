.subckt epc_cell in out vin foot vdd vss
XMP out in vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u    ; fast rise raises the drift gain, which scales down every trip-point offset
XMN out in mid vss sg13_lv_nmos w=0.8u l=0.2u ad=0.232p as=0.168p pd=2.18u ps=1.22u    ; wide and longer than minimum, its lower threshold keeps the starving device saturated
XMS mid vin foot vss sg13_lv_nmos w=1.1u l=0.87u ad=0.185p as=0.319p pd=1.44u ps=2.78u    ; W*L 0.96 um2, 2.5 mV of the offset at slow_cold by the split; at fast_hot a 0.5 LSB race already collapses before the lap limit
.ends epc_cell
