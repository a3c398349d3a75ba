* Uxtri device sweeps and charge runs for {kit} at {corner}
{models}
.temp {temp}
.param vdd={vdd} tq=1n

* One source sets |Vgs| of every swept gate. A p gate sits that far below the supply.
vsw uxtri_sw 0 0
vsp uxtri_vp 0 'vdd'
esw uxtri_gp 0 uxtri_vp uxtri_sw 1

{stacks}
* Charge runs, each copy with its own gate and Z-end sources. From 1 to 2 tq the switching
* gate turns on (run 3a), from 5 to 6 tq Z moves to the far rail with that gate off (run 3b),
* and from 11 to 12 tq Z moves again with both gates off.
{charges}
.end
