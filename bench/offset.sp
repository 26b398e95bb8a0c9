crest-hold path-to-path offset at zero input

.include ../spice/crest_hold.spice
.include stimulus.spice

vsup vdd 0 {vdd}
iref vdd ibias 10u
vpd pd_src 0 0

vinp inp_src 0 0.9
vinn inn_src 0 0.9

* From .ic each path's mean of its two holds from 2 us on lies within 8 uV of its mean from 4 us on,
* and the path offset within 4.2 uV (the 30 samples at tt of the CI run on commit c13510f, schematic
* pass), so two periods of warm-up will do and the post reads the holds from 2 us on.
.ic v(xdut.sump)={vdd-0.32} v(xdut.sumn)={vdd-0.32} v(xdut.vcmfb)=0.75

.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e) i(vsup)
tran 1n 4.2u 0 2n
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let ivdd = -i(vsup)
write offset.raw v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) p1 p2 p1e p2e ivdd
.endc
.end
