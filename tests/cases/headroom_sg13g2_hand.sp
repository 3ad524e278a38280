* Headroom of headroom_nnmos on SG13G2 at mos_ss and dVtn = +50 mV, written by hand
.lib "MODEL_LIB" mos_ss
.temp 125

* whole cell, each nMOS gate 50 mV under its net
.subckt hand_whole A Y VDD VSS
Vi_n a_in A -0.05
Vup an_up an -0.05
Vdn a_dn A -0.05
XI_P an A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI_N an a_in VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN_UP VDD an_up Y VSS sg13_lv_nmos w=1u l=0.13u
XN_DN Y a_dn VSS VSS sg13_lv_nmos w=1u l=0.13u
XP_R Y A VDD VDD sg13_lv_pmos w=0.15u l=0.5u
.ends hand_whole

* the same cell without its pMOS restorer
.subckt hand_bare A Y VDD VSS
Vi_n a_in A -0.05
Vup an_up an -0.05
Vdn a_dn A -0.05
XI_P an A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI_N an a_in VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN_UP VDD an_up Y VSS sg13_lv_nmos w=1u l=0.13u
XN_DN Y a_dn VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends hand_bare

Vdd vdd 0 1.08
Va a 0 0
Xdc a y vdd 0 hand_whole

* 10 ns pulses; stage 5 is bare
Vin in 0 PULSE(0 1.08 100p 50p 50p 10n 20.1n)
X1 in s1 vdd 0 hand_whole
X2 s1 s2 vdd 0 hand_whole
X3 s2 s3 vdd 0 hand_whole
X4 s3 s4 vdd 0 hand_whole
X5 s4 s5 vdd 0 hand_bare
X6 s5 s6 vdd 0 hand_whole
X7 s6 s7 vdd 0 hand_whole

.control
echo @@point 0
dc Va 0 1.08 0.5m
meas dc hand_vm when v(y)=v(a)
set threshold = $&hand_vm

tran 2p 50.35n 0 2p
meas tran hand_rise trig v(s3) val=0.54 fall=2 targ v(s4) val=0.54 rise=2
meas tran hand_fall trig v(s3) val=0.54 rise=2 targ v(s4) val=0.54 fall=2
let hand_td = (hand_rise + hand_fall) / 2

* second rising edge of the bare stage and of the whole stage 3
meas tran hand_t_x when v(s5)=$threshold rise=2
let hand_at = hand_t_x + hand_td
meas tran hand_level find v(s5) at=$&hand_at
meas tran hand_whole_t_x when v(s3)=$threshold rise=2
let hand_whole_at = hand_whole_t_x + hand_td
meas tran hand_whole_level find v(s3) at=$&hand_whole_at
print hand_td
quit
.endc
.end
