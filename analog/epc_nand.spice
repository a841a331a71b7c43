.subckt epc_nand a start y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=1.8u l=0.13u ad=0.522p as=0.522p pd=4.18u ps=4.18u          ; its threshold sets where the starved return trips; wide for its mismatch at 1.08 V, and only two in the ring
XMPS y start vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u      ; acts only at injection and reset, so small to spare the run net
XMNA y a mid vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u      ; series stack, keeps its 1.0 to 1.2 ratio to the input pull-up for the NAND's trip point
XMNS mid start vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u  ; series stack, as XMNA
.ends epc_nand
