* nnmos reference form
* level restorer: XR0
* XN0 and XN1 set the delay and use 0.30 um, twice the minimum length, so that a change of channel
* length moves their current less. The restorer is long to keep it weak.
.subckt nnmos_ref A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1680000u l=300000u
XN1 VPWR VPWR Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=300000u
XR0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=1000000u
.ends
