crest-hold gain from eight held levels

.include ../spice/crest_hold.spice
.include stimulus.spice

vsup vdd 0 {vdd}
iref vdd ibias 10u

* Eight levels from -0.5 V to +0.5 V differential, one clock period each, changing a quarter period
* before path A samples, so both paths hold every level. Four warm-up periods come first at 0 V.
vinp inp_src 0 pwl(0 0.9 4.25u 0.9 4.251u 0.65 5.25u 0.65 5.251u 0.72143 6.25u 0.72143 6.251u 0.79286
+ 7.25u 0.79286 7.251u 0.86429 8.25u 0.86429 8.251u 0.93571 9.25u 0.93571 9.251u 1.00714 10.25u 1.00714
+ 10.251u 1.07857 11.25u 1.07857 11.251u 1.15)
vinn inn_src 0 pwl(0 0.9 4.25u 0.9 4.251u 1.15 5.25u 1.15 5.251u 1.07857 6.25u 1.07857 6.251u 1.00714
+ 7.25u 1.00714 7.251u 0.93571 8.25u 0.93571 8.251u 0.86429 9.25u 0.86429 9.251u 0.79286 10.25u 0.79286
+ 10.251u 0.72143 11.25u 0.72143 11.251u 0.65)

.ic v(xdut.sump)={vdd-0.32} v(xdut.sumn)={vdd-0.32} v(xdut.vcmfb)=0.75

.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e) i(vsup)
tran 1n 12.6u 0 2n
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let ivdd = -i(vsup)
write gain.raw v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) p1 p2 p1e p2e ivdd
.endc
.end
