* {cell}
* The kit buffer drives the pins of one copy, ideal ramps the pins of the other. Each pin starts
* at its level 0 (a share of vdd), moves at its first time and returns at its second. Z of each
* copy drives the data pin of a receiving copy of the cell, held enabled, whose own Z carries the
* data pin's capacitance.
.param {tag}_a0=0 {tag}_e0=0 {tag}_cl=1f
.param {tag}_ba1=10p {tag}_ba2=10p {tag}_be1=10p {tag}_be2=10p
.param {tag}_ra1=10p {tag}_ra2=10p {tag}_re1=10p {tag}_re2=10p
v{tag}p {tag}_vp 0 'vdd'
v{tag}g {tag}_vg 0 0

v{tag}ba {tag}_ba 0 pwl(0 'vdd*{tag}_a0' 'tp1' 'vdd*{tag}_a0' 'tp1+{tag}_ba1' 'vdd*(1-{tag}_a0)' 'tp2' 'vdd*(1-{tag}_a0)' 'tp2+{tag}_ba2' 'vdd*{tag}_a0')
v{tag}be {tag}_be 0 pwl(0 'vdd*{tag}_e0' 'tp3' 'vdd*{tag}_e0' 'tp3+{tag}_be1' 'vdd*(1-{tag}_e0)' 'tp4' 'vdd*(1-{tag}_e0)' 'tp4+{tag}_be2' 'vdd*{tag}_e0')
x{tag}ba {buffer_data} {buffer}
x{tag}be {buffer_enable} {buffer}
* The charge the buffer delivers is read through these, signed as the ideal sources below.
v{tag}sa {tag}_pa {tag}_oa 0
v{tag}se {tag}_pe {tag}_oe 0
x{tag}b {ports_buffered} {cell}
x{tag}br {ports_buffered_receiver} {cell}
c{tag}bl {tag}_brz 0 '{tag}_cl'

v{tag}qa {tag}_qa 0 pwl(0 'vdd*{tag}_a0' 'tp1' 'vdd*{tag}_a0' 'tp1+{tag}_ra1' 'vdd*(1-{tag}_a0)' 'tp2' 'vdd*(1-{tag}_a0)' 'tp2+{tag}_ra2' 'vdd*{tag}_a0')
v{tag}qe {tag}_qe 0 pwl(0 'vdd*{tag}_e0' 'tp3' 'vdd*{tag}_e0' 'tp3+{tag}_re1' 'vdd*(1-{tag}_e0)' 'tp4' 'vdd*(1-{tag}_e0)' 'tp4+{tag}_re2' 'vdd*{tag}_e0')
x{tag}q {ports_ideal} {cell}
x{tag}qr {ports_ideal_receiver} {cell}
c{tag}ql {tag}_qrz 0 '{tag}_cl'
