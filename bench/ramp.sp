crest-hold 64-point ramp for the behavioural model

.include ../spice/crest_hold.spice
.include stimulus.spice

vsup vdd 0 {vdd}
iref vdd ibias 10u
vpd pd_src 0 0

* Four periods at -0.5 V differential, then a continuous ramp to +0.5 V over 32 periods. It starts a
* quarter period before the first sampling instant (the clock's fall at 4.5005 us), so the 64 held
* samples lie at the centres of 64 equal steps of full scale, path A first.
* We use a continuous ramp rather than a staircase because the gain deck, which sets the model's gains
* and offsets, is a staircase already. At 31 uV/ns the ramp also moves while the paths sample, so each
* held sample depends on that path's sampling instant as it does with a signal.
vinp inp_src 0 pwl(0 0.65 4.2505u 0.65 36.2505u 1.15)
vinn inn_src 0 pwl(0 1.15 4.2505u 1.15 36.2505u 0.65)

.ic v(xdut.sump)={vdd-0.32} v(xdut.sumn)={vdd-0.32} v(xdut.vcmfb)=0.75

.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(clk_src) v(vdd) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e)
tran 1n 36.6u 0 2n
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
write ramp.raw v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(clk_src) v(vdd) p1 p2 p1e p2e
.endc
.end
