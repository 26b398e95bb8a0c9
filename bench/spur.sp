crest-hold path gains, offsets and whole sampling instants for the spur model

.include ../spice/crest_hold.spice
.include stimulus.spice

vsup vdd 0 {vdd}
iref vdd ibias 10u
vpd pd_src 0 0

* The nyquist bench's full-scale sine at 906.25 kHz, 29/64 of the sample rate, because the image at
* fs/2 - fin is set by each path's gain and sampling instant at fin itself. Each path samples it once a
* period, 33.75 degrees of the tone apart, so its six held samples after three warm-up periods span
* 169 degrees and fit its gain, offset and instant beside the third harmonic.
vinp inp_src 0 sin(0.9 0.25 906.25k)
vinn inn_src 0 sin(0.9 -0.25 906.25k)

.ic v(xdut.sump)={vdd-0.32} v(xdut.sumn)={vdd-0.32} v(xdut.vcmfb)=0.75

.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(clk_src) v(vdd) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e)
tran 1n 9.2u 0 2n
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
write spur.raw v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(clk_src) v(vdd) p1 p2 p1e p2e
.endc
.end
