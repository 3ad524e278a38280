* ppmos candidate, pMOS pull-down with its gate kicked below VSS
* level restorer: XR0
* The pull-up and pull-down pMOS set the delay, so they use twice the minimum length (0.26 um),
* which halves the relative drive change from a given channel-length error.
* XH0 holds G at VSS while A is low, so XP1 is on then and the high level is ratioed against
* XP0. When A rises, AN falls and XC0 kicks G below VSS, and XH0 clamps it near -Vtn.
.subckt ppmos_boost Y A VDD VSS
XI0 AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1
XI1 AN A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XH0 G AN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XC0 AN G AN VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=3u l=0.26u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 m=1
XP1 VSS G Y VDD sg13_lv_pmos w=0.8u l=0.26u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 m=1
XR0 VSS A Y VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
.ends
