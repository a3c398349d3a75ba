* Made-up three-state cells with sg13g2 supply names and no well ports, for the held-start deck tests.

.subckt held_start_ebufn Z A TE_B VDD VSS
XN0 TE TE_B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 TE TE_B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 Z A net1 VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1
XN2 net1 TE VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1
.ends

.subckt held_start_einvp A TE VSS Z VDD
XN0 TEB TE VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 TEB TE VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 Z A net1 VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1
XN2 net1 TE VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1
.ends

* a well port the kit does not have
.subckt held_start_einvn_well Z A TE_B VDD VSS VNW
XN1 Z A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1
.ends
