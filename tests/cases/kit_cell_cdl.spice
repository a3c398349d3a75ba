* CDL in the style of the kit's .cdl netlist.

.SUBCKT sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
*.PININFO A:I TE:I VGND:I VNB:I VPB:I VPWR:I Z:O
MMN0 Z A sndA VNB nfet_01v8 m=1 W=0.42 L=0.15 mult=1 $ output pull-down
+ sa=0.265 sb=0.265
MMN1 sndA TE VGND VNB nfet_01v8 m=1 W=0.42 L=0.15
$ the pull-up side
MMP0 VPWR teb sndTEB VPB pfet_01v8_hvt m=1 W=0.64 L=0.15
.ENDS
