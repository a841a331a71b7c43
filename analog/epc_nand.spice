.subckt epc_nand a start y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u          ; matches the cell pull-up
XMPS y start vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u      ; matches the cell pull-up
XMNA y a mid vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u        ; doubled for the series stack
XMNS mid start vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  ; doubled for the series stack
.ends epc_nand
