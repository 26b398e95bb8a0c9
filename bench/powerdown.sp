crest-hold supply current in power-down

.include ../spice/crest_hold.spice
.include stimulus.spice

* pd high and the clock running, with the system's 10 uA reference off as it is while pd is high
vsup vdd 0 {vdd}
vpd pd_src 0 {vdd}
iref vdd ibias 0

vinp inp_src 0 sin(0.9 0.25 156.25k)
vinn inn_src 0 sin(0.9 -0.25 156.25k)

.control
save v(outp) v(outn) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e) i(vsup)
tran 1n 3u 0 2n

* The last microsecond holds one whole clock period, so the input buffer's switching counts.
let ivdd = -i(vsup)
meas tran pd_current avg ivdd from=2u to=3u
let pd_current_ua = 1e6 * pd_current
meas tran phase_peak max v(xdut.p1) from=1u to=3u
meas tran phase_peak2 max v(xdut.p2) from=1u to=3u
meas tran phase_peak3 max v(xdut.p1e) from=1u to=3u
meas tran phase_peak4 max v(xdut.p2e) from=1u to=3u
* every phase line that turns a switch on when high: the main phases and the early ones
let phase_peak_mv = 1000 * max(max(phase_peak, phase_peak2), max(phase_peak3, phase_peak4))
let park_mv = 1000 * max(abs(v(outp)[length(v(outp)) - 1] - 0.9), abs(v(outn)[length(v(outn)) - 1] - 0.9))
echo "pd_current_ua = $&pd_current_ua"
echo "pd_phase_peak_mv = $&phase_peak_mv"
echo "pd_park_mv = $&park_mv"
.endc
.end
