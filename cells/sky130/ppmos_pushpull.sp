* ppmos push-pull form
* level restorer: XR0
* XP0 and XP1 set the delay and keep the minimum length, because the threshold of this pMOS grows
* with length and the pull-down would lose its headroom. The restorer is long to keep it weak.
.subckt ppmos_pushpull A VGND VNB VPB VPWR Y
* output stage
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=5000000u l=150000u
XP1 VGND AB Y VPB sky130_fd_pr__pfet_01v8_hvt w=2100000u l=150000u
* pull-down drive
XI0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=840000u l=150000u
XI1 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XR0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=2000000u
.ends
