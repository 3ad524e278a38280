* nnmos on SG13G2 whose subcircuit is never closed
.subckt headroom_no_ends A Y VDD VSS
XN_UP VDD VDD Y VSS sg13_lv_nmos w=1u l=0.13u
XN_DN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XP_R Y A VDD VDD sg13_lv_pmos w=0.15u l=0.5u
