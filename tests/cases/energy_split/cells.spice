.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sg13g2_inv_1

.subckt epc_cell in out vin foot vdd vss
XMP out in vdd vdd sg13_lv_pmos w=0.8u l=0.13u    ; pull-up
XMN out in mid vss sg13_lv_nmos w=0.8u l=0.2u
XMS mid vin foot vss sg13_lv_nmos w=1.1u l=0.87u
.ends epc_cell

.subckt epc_nand a start y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMPS y start vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNA y a mid vss sg13_lv_nmos w=1.0u l=0.13u
XMNS mid start vss vss sg13_lv_nmos w=1.0u l=0.13u
.ends epc_nand

.subckt epc_ring vinp vinm arm start tap_x tap_y vdd vss
Xarmb armb arm vdd vss sg13g2_inv_1
Xarmi arm_i armb vdd vss sg13g2_inv_1
XMBpa runb arm vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMBna runb arm bmid vss sg13_lv_nmos w=0.15u l=0.13u
XMRp run runb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMRn run runb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMHpa hmid armb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMHps hold start hmid vdd sg13_lv_pmos w=0.3u l=0.13u
XMHns hold start vss vss sg13_lv_nmos w=0.15u l=0.13u
XMF foot arm_i vss vss sg13_lv_nmos w=1.0u l=0.2u
XMFP foot arm_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xnand1 s1 run y1 vdd vss epc_nand
Xc0 y1 s0 vinm foot vdd vss epc_cell
Xc1 s0 s1 vinp foot vdd vss epc_cell
XMRs1 s1 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMDs0 s0 arm_i vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMRs0 s0 hold vss vss sg13_lv_nmos w=0.15u l=0.13u
XMTy1p ty s1 vdd vdd sg13_lv_pmos
+ w=0.15u l=0.13u
XMTy1n ty s1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMTy2p tap_y ty vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMTy2n tap_y ty vss vss sg13_lv_nmos w=0.15u l=0.13u
Cw1 s0 vdd 1f
Cw2 vdd run 2f
Cw3 s0 s1 1f
.ends epc_ring

.subckt epc_sampler tap_x tap_y start phase level lap vdd vss
XMLp1p lap tap_y vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMLp1n lap tap_y vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends epc_sampler
