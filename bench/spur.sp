crest-hold path gains, offsets and whole sampling instants for the spur model

.include ../spice/crest_hold.spice
.include stimulus.spice

vsup vdd 0 {vdd}
iref vdd ibias 10u
vpd pd_src 0 0

* A full-scale sine at 750 kHz, 3/8 of the sample rate. Each path samples it once a period, 3/4 of a
* cycle on, so its four held samples after the four warm-up periods lie a quarter cycle apart and fit
* its gain, offset and sampling instant exactly, with the second harmonic apart from all three.
vinp inp_src 0 sin(0.9 0.25 750k)
vinn inn_src 0 sin(0.9 -0.25 750k)

.ic v(xdut.sump)={vdd-0.32} v(xdut.sumn)={vdd-0.32} v(xdut.vcmfb)=0.75
.include count_filled.spice

.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(clk_src) v(vdd) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e)
tran 1n 8.6u 0 2n
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
write spur.raw v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(clk_src) v(vdd) p1 p2 p1e p2e
.endc
.end
