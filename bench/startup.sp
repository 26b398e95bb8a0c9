crest-hold output common mode after power-up

.include ../spice/crest_hold.spice
.include stimulus.spice

* Power-up with pd high while vdd ramps from zero, every capacitor discharged, and low once the ramp
* has ended. That is shorter than the datasheet asks, so the output park is not held, and the row
* reads the common mode without it. The system's 10 uA reference comes up with pd falling.
vsup vdd 0 pwl(0 0 100n {vdd})
vpd pd_src 0 pwl(0 0 100n {vdd} 101n 0)
iref vdd ibias pwl(0 0 100n 0 101n 10u)

* 156.25 kHz is 5/64 of the sample rate, 0.5 V differential peak
vinp inp_src 0 sin(0.9 0.25 156.25k)
vinn inn_src 0 sin(0.9 -0.25 156.25k)

.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e) i(vsup)
tran 1n 22.2u 0 2n
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let ivdd = -i(vsup)
write startup.raw v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) p1 p2 p1e p2e ivdd
.endc
.end
