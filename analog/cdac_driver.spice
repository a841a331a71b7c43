.subckt cdac_driver in out vref vdd vss units=1
* Width grows with the load so every group settles in the same time, and stops at the kit minimum.
.param wn={0.15u + units*6n} wp={0.3u + units*18n}
XMpull_up out in vref vref sg13_lv_pmos w={wp} l=0.13u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)} ; 2.6 um at 128 units, 9 tau in 31 ns at slow_cold with only 1 V of drive
XMpull_down out in vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)} ; 0.92 um at 128 units, same settling as the pull-up
.ends cdac_driver
