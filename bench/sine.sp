crest-hold full-scale sine

.include ../spice/crest_hold.spice
.include stimulus.spice

vsup vdd 0 {vdd}
iref vdd ibias 10u
vpd pd_src 0 0

* 156.25 kHz is 5/64 of the sample rate, 0.5 V differential peak. Four periods settle the circuit
* from .ic before the 16 held samples that the post script reads.
vinp inp_src 0 sin(0.9 0.25 156.25k)
vinn inn_src 0 sin(0.9 -0.25 156.25k)

.ic v(xdut.sump)={vdd-0.32} v(xdut.sumn)={vdd-0.32} v(xdut.vcmfb)=0.75

.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e) i(vsup)
tran 1n 12.2u 0 2n
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let ivdd = -i(vsup)
write sine.raw v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) p1 p2 p1e p2e ivdd
.endc
.end
