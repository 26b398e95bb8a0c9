skew_ps, attempt 1
==================

Starting point: the phase generator of the last release. The phases bench gives 5.1 ps at tt,
26.3 ps at ss_cold, 40.2 ps at ss_hot and 138 ps at the sf crossing. Delays read stage by stage on a
copy (plain schematic, no wire loads, run with ngspice directly) put most of it in the input inverter:
at sf_cold the clock's fall reaches the inverter's output 170 ps later than its rise, because the
inverter trips about 140 mV below vdd/2 on a clock that moves 1.6 V/ns. The restoring inverter, the
split, the NOR pull-downs and the taps add -24 ps at sf_cold, +17 ps at fs_cold and +16 ps at ss_hot.

We first weighed the plan's duty-cycle servo, which compares the averages of the internal clock and
its complement. At 1 MHz a skew of 20 ps moves those averages by only 2 x 20 ps / 1 us of vdd, 72 uV,
so each millivolt of the servo amplifier's own offset becomes about 280 ps of skew. A pair with 1 mV
of offset spread already gives a skew spread ten times the limit, so it was not built.

Change, on a copy of spice/phases.spice: a servo that reads time as voltage on a fast slope instead.
The clock drives a kit poly resistor (about 7.8 kohm) into a 0.2 pF MIM capacitor, a slowed clock with
a 1.5 ns time constant. Path A's early phase samples it onto 0.1 pF through a transmission gate and
path B's early phase onto another, so each path catches the slowed clock at its own sampling instant,
one on a falling and one on a rising slope. The two samples are shared onto an averaging capacitor
and compared by a five-transistor amplifier (nfet_01v8_lvt pair, 4/4 um, about 0.3 uA) against vdd/2
from two switched 0.1 pF capacitors charged to vdd and vss. The amplifier's output, on a 0.8 pF MIM
capacitor, sets the receiver's threshold through four extra pull-up legs and four extra pull-down legs,
each in series with a device on that output.

Figure: from power-up at tt (20 us, plain schematic, ngspice directly) the skew went from -24 ps at
2 us to +22.5 ps, with the amplifier's output at its rail (1.65 V). The averaged samples read
1.146 V against a reference of 0.893 V although the skew was small. The sampling switches lag the
slowed clock by their on-resistance times 0.1 pF, and that lag is larger on the high level, where the
lvt NMOS half is nearly off, than on the low level. The servo was not kept.
