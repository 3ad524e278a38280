* Small ppmos for the headroom tests on SG13G2: a pMOS pull-up, a pMOS pull-down driven by the
* complement of A, and a weak nMOS restorer XN_R
.subckt headroom_ppmos A Y VDD VSS
XI_P an A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI_N an A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP_UP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
XP_DN VSS an Y VDD sg13_lv_pmos w=2u l=0.13u
XN_R Y A VSS VSS sg13_lv_nmos w=0.15u l=0.5u
.ends headroom_ppmos
