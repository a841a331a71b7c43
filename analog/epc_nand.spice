.subckt epc_nand a start y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u          ; wide, its threshold sets where the starved return trips
XMPS y start vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u      ; acts only at injection and reset, so small to spare the run net
XMNA y a mid vss sg13_lv_nmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u        ; series stack, wide so its mismatch stays below the cells'
XMNS mid start vss vss sg13_lv_nmos w=1.0u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; series stack, wide so its mismatch stays below the cells'
.ends epc_nand
