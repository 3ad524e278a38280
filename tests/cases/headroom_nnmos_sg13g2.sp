* Small nnmos for the headroom tests on SG13G2: an nMOS pull-down, an nMOS pull-up driven by the
* complement of A, and a weak pMOS restorer XP_R
.subckt headroom_nnmos A Y VDD VSS
XI_P an A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI_N an A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN_UP VDD an Y VSS sg13_lv_nmos w=1u l=0.13u
XN_DN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XP_R Y A VDD VDD sg13_lv_pmos w=0.15u l=0.5u
.ends headroom_nnmos
