* {cell}
* The steps set every value below with alter. Those written here are placeholders, but for the
* enable source's two levels, {off} with the driver off and {on} with it on, which the steps
* read back from it before they set its edges.
v{tag}p {tag}_vp 0 'vdd'
v{tag}g {tag}_vg 0 0
v{tag}a {tag}_a 0 pwl(0 0 1 0)
v{tag}e {tag}_en 0 pwl(0 '{off}' 1 '{on}')
x{tag} {ports} {cell}
* A load below the Z capacitance refuses the cell after the run; the floor of 1e-18 F only
* keeps a negative capacitor from stalling the session until then.
c{tag}l {tag}_z 0 1e-18
b{tag}p {tag}_z {tag}_pr i='(v({tag}_z)-v({tag}_pr))*0.1*v(uxtri_pc)'
v{tag}r {tag}_pr 0 0
r{tag}h {tag}_z {tag}_hn 1e15
v{tag}h {tag}_hn 0 dc 0 ac 0 pwl(0 0 1 0)
