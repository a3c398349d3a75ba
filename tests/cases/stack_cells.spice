* Output stacks for the stack finder's tests, in the styles of the two kits' netlists.

* buffer: the data gate is an inner net, the pull-down has two devices in parallel
* at each position, one of them written drain-to-source the other way round
.subckt stack_ebufn A TE_B VGND VNB VPB VPWR Z
X0 VGND TE_B te VNB nfet w=420000u l=150000u
X1 VPWR TE_B te VPB pfet w=640000u l=150000u
X2 an A VGND VNB nfet w=420000u l=150000u
X3 an A VPWR VPB pfet w=640000u l=150000u
X4 Z an mn VNB nfet w=650000u l=150000u
X5 mn an Z VNB nfet w=650000u l=150000u
X6 VGND te mn VNB nfet w=650000u l=150000u
X7 mn te VGND VNB nfet w=650000u l=150000u
X8 Z an mp VPB pfet w=1e+06u l=150000u
X9 mp TE_B VPWR VPB pfet w=1e+06u l=150000u
.ends

* inverter with the enable device next to the output and no well pins
.subckt stack_einvn Z A TE_B VDD VSS
XN0 TE TE_B VSS VSS nmos w=740.00n l=130.00n ng=1 m=1
XP0 TE TE_B VDD VDD pmos w=1.12u l=130.00n ng=1 m=1
XN1 Z TE net16 VSS nmos w=2.96u l=130.00n ng=4 m=1
XN2 net16 A VSS VSS nmos w=2.96u l=130.00n ng=4 m=1
XP1 Z TE_B net17 VDD pmos w=4.48u l=130.00n ng=4 m=1
XP2 net17 A VDD VDD pmos w=4.48u l=130.00n ng=4 m=2
.ends

* three devices in series to ground
.subckt stack_three A TE_B VGND VNB VPB VPWR Z
X0 Z A m1 VNB nfet w=1 l=1
X1 m1 TE_B m2 VNB nfet w=1 l=1
X2 m2 A VGND VNB nfet w=1 l=1
X3 Z A mp VPB pfet w=1 l=1
X4 mp TE_B VPWR VPB pfet w=1 l=1
.ends

* two parallel devices at one position with different gates
.subckt stack_mixed A TE_B VGND VNB VPB VPWR Z
X0 Z A mn VNB nfet w=1 l=1
X1 Z TE_B mn VNB nfet w=1 l=1
X2 mn TE_B VGND VNB nfet w=1 l=1
X3 Z A mp VPB pfet w=1 l=1
X4 mp TE_B VPWR VPB pfet w=1 l=1
.ends

* a pull-down gate that neither pin drives
.subckt stack_loose A TE_B VGND VNB VPB VPWR Z
X0 Z bias mn VNB nfet w=1 l=1
X1 mn TE_B VGND VNB nfet w=1 l=1
X2 Z A mp VPB pfet w=1 l=1
X3 mp TE_B VPWR VPB pfet w=1 l=1
.ends

* both pull-down devices gated by the data pin
.subckt stack_twice A TE_B VGND VNB VPB VPWR Z
X0 Z A mn VNB nfet w=1 l=1
X1 mn A VGND VNB nfet w=1 l=1
X2 Z A mp VPB pfet w=1 l=1
X3 mp TE_B VPWR VPB pfet w=1 l=1
.ends

* a bulk on neither rail nor well
.subckt stack_bulk A TE_B VGND VNB VPB VPWR Z
X0 Z A mn sub nfet w=1 l=1
X1 mn TE_B VGND VNB nfet w=1 l=1
X2 Z A mp VPB pfet w=1 l=1
X3 mp TE_B VPWR VPB pfet w=1 l=1
.ends
