* nnmos candidate, push-pull nMOS pair driven from an internal inverter
* level restorer: XR0
* The pull-down and pull-up nMOS set the delay, so they use twice the minimum length (0.26 um),
* which halves the relative drive change from a given channel-length error.
.subckt nnmos_pushpull Y A VDD VSS
XI0 AN A VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08e-06 ps=1.08e-06 m=1
XI1 AN A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XN1 VDD AN Y VSS sg13_lv_nmos w=1u l=0.26u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XR0 VDD A Y VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
.ends
