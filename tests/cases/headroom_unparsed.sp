* nnmos on SG13G2 with an instance line that names no model
.subckt headroom_unparsed A Y VDD VSS
XN_UP VDD VDD Y VSS sg13_lv_nmos w=1u l=0.13u
XN_DN
XP_R Y A VDD VDD sg13_lv_pmos w=0.15u l=0.5u
.ends headroom_unparsed
