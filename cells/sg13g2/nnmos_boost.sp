* nnmos candidate, nMOS pull-up with its gate kicked above VDD
* level restorer: XR0
* The pull-down and pull-up nMOS set the delay, so they use twice the minimum length (0.26 um),
* which halves the relative drive change from a given channel-length error.
* XH0 holds G at VDD while A is high, so XN1 is on then and the low level is ratioed against
* XN0. When A falls, AN rises and XC0 kicks G above VDD, XC1 couples it further up as Y rises,
* and XH0 clamps it near VDD + |Vtp|. G is held rather than precharged through an nMOS with its
* gate at VDD, because such a precharge creeps below threshold and made the stage delay depend
* on the time since the last edge.
.subckt nnmos_boost Y A VDD VSS
XI0 AN A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XI1 AN A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XH0 G AN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XC0 AN G AN VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XC1 Y G Y VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1
XN1 VDD G Y VSS sg13_lv_nmos w=0.4u l=0.26u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 m=1
XR0 VDD A Y VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
.ends
