* Uxtri device sweeps for {kit} at {corner}
{models}
.temp {temp}
.param vdd={vdd}

* One source sets |Vgs| of every swept gate. A p gate sits that far below the supply.
vsw uxtri_sw 0 0
vsp uxtri_vp 0 'vdd'
esw uxtri_gp 0 uxtri_vp uxtri_sw 1

{stacks}
.end
