* Naive nnmos on SG13G2: two diode-connected nMOS loads in series and a strong pMOS restorer, so
* the loads alone stop two thresholds under VDD, well under the switching point
.subckt headroom_naive A Y VDD VSS
XN_LOAD1 VDD VDD mid VSS sg13_lv_nmos w=0.3u l=0.13u
XN_LOAD2 mid mid Y VSS sg13_lv_nmos w=0.3u l=0.13u
XN_DN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP_R Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends headroom_naive
