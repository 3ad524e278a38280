* nnmos candidate, nMOS load with its gate at VDD
* level restorer: XR0
* The pull-down and pull-up nMOS set the delay, so they use twice the minimum length (0.26 um),
* which halves the relative drive change from a given channel-length error.
.subckt nnmos_ref Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1
XN1 VDD VDD Y VSS sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1
XR0 VDD A Y VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
.ends
