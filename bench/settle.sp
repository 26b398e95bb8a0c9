crest-hold settling after a full-scale step

.include ../spice/crest_hold.spice
.include stimulus.spice

vsup vdd 0 {vdd}
iref vdd ibias 10u
vpd pd_src 0 0

* Full-scale steps at every hold edge: path A samples -0.5 V and path B +0.5 V, then from 6.25 us the
* pattern is slipped by one sample, so that both paths also step the other way. Each input edge lies a
* quarter period from the nearest sampling instant.
vinp inp_src 0 pwl(0 1.15 0.25u 1.15 0.251u 0.65 0.75u 0.65 0.751u 1.15 1.25u 1.15 1.251u 0.65 1.75u 0.65
+ 1.751u 1.15 2.25u 1.15 2.251u 0.65 2.75u 0.65 2.751u 1.15 3.25u 1.15 3.251u 0.65 3.75u 0.65 3.751u 1.15
+ 4.25u 1.15 4.251u 0.65 4.75u 0.65 4.751u 1.15 5.25u 1.15 5.251u 0.65 5.75u 0.65 5.751u 1.15 6.75u 1.15
+ 6.751u 0.65 7.25u 0.65 7.251u 1.15 7.75u 1.15 7.751u 0.65 8.25u 0.65 8.251u 1.15)
vinn inn_src 0 pwl(0 0.65 0.25u 0.65 0.251u 1.15 0.75u 1.15 0.751u 0.65 1.25u 0.65 1.251u 1.15 1.75u 1.15
+ 1.751u 0.65 2.25u 0.65 2.251u 1.15 2.75u 1.15 2.751u 0.65 3.25u 0.65 3.251u 1.15 3.75u 1.15 3.751u 0.65
+ 4.25u 0.65 4.251u 1.15 4.75u 1.15 4.751u 0.65 5.25u 0.65 5.251u 1.15 5.75u 1.15 5.751u 0.65 6.75u 0.65
+ 6.751u 1.15 7.25u 1.15 7.251u 0.65 7.75u 0.65 7.751u 1.15 8.25u 1.15 8.251u 0.65)

.ic v(xdut.sump)={vdd-0.32} v(xdut.sumn)={vdd-0.32} v(xdut.vcmfb)=0.75

.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e) v(xdut.sump) v(xdut.sumn) i(vsup)
tran 1n 8.6u 0 2n
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let sump = v(xdut.sump)
let sumn = v(xdut.sumn)
let ivdd = -i(vsup)
write settle.raw v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) p1 p2 p1e p2e sump sumn ivdd
.endc
.end
