crest-hold path gains, offsets and sampling instants for the spur model

.include ../spice/crest_hold.spice
.include stimulus.spice

vsup vdd 0 {vdd}
iref vdd ibias 10u
vpd pd_src 0 0

* Three periods at 0 V, then four held samples a path at -0.5, 0 and +0.5 V differential. The input
* changes a quarter period before each sampling instant. Path A holds +0.5 0 0 -0.5 and path B
* +0.5 -0.5 0 +0.5, so in both paths the previous held sample is uncorrelated with the input and the
* memory term does not bend the fitted gain. The last sample is a full-scale step for the slew rate.
vinp inp_src 0 pwl(0 0.9 3.25u 0.9 3.251u 1.15 4.25u 1.15 4.251u 0.9 4.75u 0.9 4.751u 0.65 5.25u 0.65
+ 5.251u 0.9 6.25u 0.9 6.251u 0.65 6.75u 0.65 6.751u 1.15)
vinn inn_src 0 pwl(0 0.9 3.25u 0.9 3.251u 0.65 4.25u 0.65 4.251u 0.9 4.75u 0.9 4.751u 1.15 5.25u 1.15
+ 5.251u 0.9 6.25u 0.9 6.251u 1.15 6.75u 1.15 6.751u 0.65)

.ic v(xdut.sump)={vdd-0.32} v(xdut.sumn)={vdd-0.32} v(xdut.vcmfb)=0.75

.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(clk_src) v(vdd) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e)
tran 1n 7.6u 0 2n
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
write spur.raw v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(clk_src) v(vdd) p1 p2 p1e p2e
.endc
.end
