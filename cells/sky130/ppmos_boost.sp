* ppmos bootstrapped form
* level restorer: XR0
* XP0 and XP1 set the delay and keep the minimum length, because the threshold of this pMOS grows
* with length and the pull-down would lose its headroom. The restorer is long to keep it weak.
.subckt ppmos_boost A VGND VNB VPB VPWR Y
* output stage
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=5000000u l=150000u
XP1 VGND G Y VPB sky130_fd_pr__pfet_01v8_hvt w=2100000u l=150000u
* Discharge G to VGND after A rises, then isolate it so that the falling output pulls it below
* VGND through XC0. XS0 is long so that X falls only after the discharge. At 1.4 um it came
* early and the headroom at ss fell from 0.22 V to 0.11 V.
* G falls to -0.57 V at tt, which forward-biases the drain of XT0 by as much.
XI1 M A VGND VNB sky130_fd_pr__nfet_01v8 w=840000u l=150000u
XT0 G X M VNB sky130_fd_pr__nfet_01v8 w=840000u l=150000u
XS1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XS0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=1600000u
XD0 G A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XC0 Y G Y VPB sky130_fd_pr__pfet_01v8_hvt w=1000000u l=300000u
XR0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=2000000u
.ends
