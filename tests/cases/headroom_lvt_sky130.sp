* nnmos on sky130 whose pull-down is a low-threshold device, a type the standard cells do not use
.subckt headroom_lvt A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X1 VPWR VPWR Y VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
.ends headroom_lvt
