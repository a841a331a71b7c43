.subckt epc_nand a start y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u          ; matches the cell pull-up
XMPS y start vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u      ; matches the cell pull-up
XMNA y a mid vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u              ; doubled for the series stack
XMNS mid start vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u        ; doubled for the series stack
.ends epc_nand
