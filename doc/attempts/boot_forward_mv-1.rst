boot_forward_mv, attempt 1
==========================

Starting point: the sine bench (``signoff sim signoff/crest_hold.toml sine --corner tt``, extracted
core, sampler schematic) read 406.8 mV at tt and 748.9 mV at ss_cold against 300 mV. The worst
junction at tt is the charge device's drain (on vdd) to its n-well (on the bootstrap capacitor's
upper plate), 41.6 ns into the supply ramp, when vdd is 0.75 V and the upper plate 0.34 V. At
ss_cold it is the switch's source to its p-well (the lower plate), 80 ns into the ramp, where the
lower plate floats 0.75 V above the input. After the first 3 us neither figure exceeds 133 mV.

While vdd ramps, the phase generator holds p1, p1b, p2 and p2b all near 0.2 V, so neither the
pull-down of the boosted gate (gate on sb) nor the lower plate's reset (gate from the cascode's
source through an inverter) is on. The keeper then lifts the cascode's source, and through the
cascode the boosted gate, to about half of vdd. The charge device's gate follows its source, so it
works as a diode and the upper plate lags vdd by about one PMOS threshold.

Change: the pull-down of the boosted gate takes its gate from a local inverter of s (one a side,
1 um PMOS and 0.5 um NMOS) instead of from sb, so that s alone decides hold or track and a low s
at power-up means hold.

Figure: 416.7 mV at tt, from a copy of the same deck run for 3 us with ngspice (the scratch run
a1_tt). Below about 0.75 V of supply the inverter's PMOS is below threshold as well, and its output
stays near 0.1 to 0.25 V while it matters. Not kept.
