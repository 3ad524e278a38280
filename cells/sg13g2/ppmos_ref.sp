* ppmos candidate, pMOS load with its gate at VSS
* level restorer: XR0
* The pull-up and pull-down pMOS set the delay, so they use twice the minimum length (0.26 um),
* which halves the relative drive change from a given channel-length error.
.subckt ppmos_ref Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=3u l=0.26u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 m=1
XP1 VSS VSS Y VDD sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 m=1
XR0 VSS A Y VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
.ends
