* nnmos test cell whose pull-up is a low-threshold nMOS, a type the standard cells do not use
.subckt nnmos_case A VGND VNB VPB VPWR Y
XI0 VGND A AN VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XI1 VPWR A AN VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=300000u
XN1 VPWR AN Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=300000u
XR0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
