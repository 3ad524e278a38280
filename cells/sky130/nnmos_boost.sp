* nnmos bootstrapped form
* level restorer: XR0
* XN0 and XN1 set the delay and use 0.30 um, twice the minimum length, so that a change of channel
* length moves their current less. The restorer is long to keep it weak.
.subckt nnmos_boost A VGND VNB VPB VPWR Y
* output stage
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=840000u l=300000u
XN1 VPWR G Y VNB sky130_fd_pr__nfet_01v8 w=840000u l=300000u
* Precharge G to VPWR after A falls, then isolate it so that the rising output lifts it above
* VPWR through the gate capacitance of XN1. XS1 is long so that X rises only after the precharge.
* At 0.7 um it came early, and the tt delay moved as much with dVtp as with dVtn.
* G peaks 0.5 V above VPWR (2.45 V at ff), which forward-biases the drain of XT0 by as much.
XI1 M A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1680000u l=150000u
XT0 G X M VPB sky130_fd_pr__pfet_01v8_hvt w=1680000u l=150000u
XS0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XS1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=1000000u
XD0 G A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XR0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=1000000u
.ends
