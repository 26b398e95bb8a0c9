crest-hold wake-up from power-down under a full-scale sine

.include ../spice/crest_hold.spice
.include stimulus.spice

* Power-up as the datasheet asks: pd high while vdd ramps from zero and 3 us beyond, every capacitor
* discharged, the clock running. The system's 10 uA reference is off while pd is high. At 31.25 us,
* after the held samples that the rows read, pd rises again in the middle of a p1 phase, as a power-down
* that is not synchronised to the clock would, so the bootstrap rows also cover a phase cut short and
* the release delay's re-arming (park_close_ns).
vsup vdd 0 pwl(0 0 100n {vdd})
vpd pd_src 0 pwl(0 0 100n {vdd} 3.1u {vdd} 3.101u 0 31.25u 0 31.251u {vdd})
iref vdd ibias pwl(0 0 3.1u 0 3.101u 10u 31.25u 10u 31.251u 0)

* 156.25 kHz is 5/64 of the sample rate, 0.5 V differential peak
vinp inp_src 0 sin(0.9 0.25 156.25k)
vinn inn_src 0 sin(0.9 -0.25 156.25k)

.control
save v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) v(pd) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e) i(vsup)
* every terminal of the bootstraps and the switch NMOS, for their overstress and forward bias
save v(inp) v(inn) v(xdut.p1b) v(xdut.p2b) v(xdut.park)
save v(xdut.xsa.top_p) v(xdut.xsa.boot_gate_p) v(xdut.xsa.boot_lower_p) v(xdut.xsa.boot_upper_p)
save v(xdut.xsa.boot_pump_gate_p) v(xdut.xsa.boot_tub_p) v(xdut.xsa.boot_pump_p) v(xdut.xsa.boot_enable_p)
save v(xdut.xsa.boot_clear_p) v(xdut.xsa.boot_mid_p) v(xdut.xsa.top_n) v(xdut.xsa.boot_gate_n)
save v(xdut.xsa.boot_lower_n) v(xdut.xsa.boot_upper_n) v(xdut.xsa.boot_pump_gate_n) v(xdut.xsa.boot_tub_n)
save v(xdut.xsa.boot_pump_n) v(xdut.xsa.boot_enable_n) v(xdut.xsa.boot_clear_n) v(xdut.xsa.boot_mid_n)
save v(xdut.xsb.top_p) v(xdut.xsb.boot_gate_p) v(xdut.xsb.boot_lower_p) v(xdut.xsb.boot_upper_p)
save v(xdut.xsb.boot_pump_gate_p) v(xdut.xsb.boot_tub_p) v(xdut.xsb.boot_pump_p) v(xdut.xsb.boot_enable_p)
save v(xdut.xsb.boot_clear_p) v(xdut.xsb.boot_mid_p) v(xdut.xsb.top_n) v(xdut.xsb.boot_gate_n)
save v(xdut.xsb.boot_lower_n) v(xdut.xsb.boot_upper_n) v(xdut.xsb.boot_pump_gate_n) v(xdut.xsb.boot_tub_n)
save v(xdut.xsb.boot_pump_n) v(xdut.xsb.boot_enable_n) v(xdut.xsb.boot_clear_n) v(xdut.xsb.boot_mid_n)
tran 1n 32.2u 0 2n
* the park's release, from pd falling to park falling, for the datasheet
let level = 0.5 * v(vdd)[length(v(vdd)) - 1]
let release = -1
meas tran release when v(xdut.park)=$&level fall=1 td=3.101u
if release < 0
  echo "error: the park never opened after pd fell"
else
  let park_release_us = (release - 3.101u) * 1e6
  echo "park_release_us = $&park_release_us"
end
let reclose = -1
meas tran reclose when v(xdut.park)=$&level rise=1 td=31.25u
if reclose < 0
  echo "error: the park did not close again after pd rose"
else
  let park_close_ns = (reclose - 31.25u) * 1e9
  echo "park_close_ns = $&park_close_ns"
end
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let ivdd = -i(vsup)
write wake.raw v(outp) v(outn) v(inp_src) v(inn_src) v(vcmref_src) v(vdd) p1 p2 p1e p2e ivdd v(pd) v(inp) v(inn) v(xdut.p1) v(xdut.p2) v(xdut.p1b) v(xdut.p2b) v(xdut.xsa.top_p) v(xdut.xsa.boot_gate_p) v(xdut.xsa.boot_lower_p) v(xdut.xsa.boot_upper_p) v(xdut.xsa.boot_pump_gate_p) v(xdut.xsa.boot_tub_p) v(xdut.xsa.boot_pump_p) v(xdut.xsa.boot_enable_p) v(xdut.xsa.boot_clear_p) v(xdut.xsa.boot_mid_p) v(xdut.xsa.top_n) v(xdut.xsa.boot_gate_n) v(xdut.xsa.boot_lower_n) v(xdut.xsa.boot_upper_n) v(xdut.xsa.boot_pump_gate_n) v(xdut.xsa.boot_tub_n) v(xdut.xsa.boot_pump_n) v(xdut.xsa.boot_enable_n) v(xdut.xsa.boot_clear_n) v(xdut.xsa.boot_mid_n) v(xdut.xsb.top_p) v(xdut.xsb.boot_gate_p) v(xdut.xsb.boot_lower_p) v(xdut.xsb.boot_upper_p) v(xdut.xsb.boot_pump_gate_p) v(xdut.xsb.boot_tub_p) v(xdut.xsb.boot_pump_p) v(xdut.xsb.boot_enable_p) v(xdut.xsb.boot_clear_p) v(xdut.xsb.boot_mid_p) v(xdut.xsb.top_n) v(xdut.xsb.boot_gate_n) v(xdut.xsb.boot_lower_n) v(xdut.xsb.boot_upper_n) v(xdut.xsb.boot_pump_gate_n) v(xdut.xsb.boot_tub_n) v(xdut.xsb.boot_pump_n) v(xdut.xsb.boot_enable_n) v(xdut.xsb.boot_clear_n) v(xdut.xsb.boot_mid_n)
.endc
.end
