* ppmos candidate, push-pull pMOS pair driven from an internal inverter
* level restorer: XR0
* The pull-up and pull-down pMOS set the delay, so they use twice the minimum length (0.26 um),
* which halves the relative drive change from a given channel-length error.
.subckt ppmos_pushpull Y A VDD VSS
XI0 AN A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XI1 AN A VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08e-06 ps=1.08e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1
XP1 VSS AN Y VDD sg13_lv_pmos w=2u l=0.26u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1
XR0 VSS A Y VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
.ends
