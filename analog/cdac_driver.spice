.subckt cdac_driver in out vref vdd vss wn=0.3u wp=0.6u
XMpull_up out in vref vref sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)} ; set by the group it drives (wp)
XMpull_down out in vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)} ; set by the group it drives (wn)
.ends cdac_driver
