crest-hold 64 held samples of a full-scale sine at 29/64 of the sample rate

.include ../spice/crest_hold.spice
.include stimulus.spice

vsup vdd 0 {vdd}
iref vdd ibias 10u
vpd pd_src 0 0

* 906.25 kHz is 29/64 of 2 MS/s, 0.5 V differential peak. Four periods settle the circuit from .ic,
* then the hold phases from 4 us to 36 us carry exactly 64 samples, 29 whole cycles of the tone, so
* every sample falls on a phase of its own. The run stops before the 65th hold phase ends.
vinp inp_src 0 sin(0.9 0.25 906.25k)
vinn inn_src 0 sin(0.9 -0.25 906.25k)

.ic v(xdut.sump)={vdd-0.32} v(xdut.sumn)={vdd-0.32} v(xdut.vcmfb)=0.75

.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(vdd) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e)
tran 1n 36.2u 0 2n
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
write nyquist.raw v(outp) v(outn) v(inp_src) v(inn_src) v(vdd) p1 p2 p1e p2e
.endc
.end
