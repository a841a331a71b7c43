.subckt epc_nand a start y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u          ; unstarved stage, lighter than the cell to hold F within budget
XMPS y start vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u      ; unstarved stage, lighter than the cell to hold F within budget
XMNA y a mid vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u        ; series stack, still far faster than a starved fall
XMNS mid start vss vss sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u  ; series stack, still far faster than a starved fall
.ends epc_nand
