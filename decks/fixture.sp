* {cell}
.param {tag}_a0=0 {tag}_a1=0 {tag}_e0=1 {tag}_e1=1
.param {tag}_h0=0 {tag}_h1=0 {tag}_hac=0 {tag}_rh=1e15
.param {tag}_pre=0 {tag}_idx=0 {tag}_zc=0 {tag}_tre0=10p {tag}_tre1=10p {tag}_tre2=10p {tag}_tre3=10p
v{tag}p {tag}_vp 0 'vdd'
v{tag}g {tag}_vg 0 0
v{tag}a {tag}_a 0 pwl(0 'vdd*{tag}_a0' 'ta0' 'vdd*{tag}_a0' 'ta0+tra0' 'vdd*{tag}_a1' 'ta1' 'vdd*{tag}_a1' 'ta1+tra1' 'vdd*{tag}_a0' 'ta2' 'vdd*{tag}_a0' 'ta2+tra2' 'vdd*{tag}_a1' 'ta3' 'vdd*{tag}_a1' 'ta3+tra3' 'vdd*{tag}_a0')
v{tag}e {tag}_en 0 pwl(0 '{off}+({on}-{off})*{tag}_e0' 'te0' '{off}+({on}-{off})*{tag}_e0' 'te0+{tag}_tre0' '{off}+({on}-{off})*{tag}_e1' 'te1' '{off}+({on}-{off})*{tag}_e1' 'te1+{tag}_tre1' '{off}+({on}-{off})*{tag}_e0' 'te2' '{off}+({on}-{off})*{tag}_e0' 'te2+{tag}_tre2' '{off}+({on}-{off})*{tag}_e1' 'te3' '{off}+({on}-{off})*{tag}_e1' 'te3+{tag}_tre3' '{off}+({on}-{off})*{tag}_e0')
x{tag} {ports} {cell}
* A load below the Z capacitance refuses the cell after the run; the floor only keeps a
* negative capacitor from stalling the session until then.
c{tag}l {tag}_z 0 'max({tag}_idx-{tag}_zc, 1e-18)'
b{tag}p {tag}_z {tag}_pr i='(v({tag}_z)-v({tag}_pr))*0.1*v(uxtri_pc)'
v{tag}r {tag}_pr 0 '{tag}_pre'
r{tag}h {tag}_z {tag}_hn '{tag}_rh'
v{tag}h {tag}_hn 0 dc '{tag}_h0' ac '{tag}_hac' pwl(0 '{tag}_h0' 'tz0' '{tag}_h0' 'tz0+trz0' '{tag}_h1' 'tz1' '{tag}_h1' 'tz1+trz1' '{tag}_h0')
