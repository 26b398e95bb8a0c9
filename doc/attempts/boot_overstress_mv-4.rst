boot_overstress_mv, attempt 4
=============================

Starting point: 150.6 mV at tt and 201.3 mV (extracted) or 231.5 mV (schematic) at ss_cold from
power-up on the sine deck, set in the first cycles by the top plate against the switch's gate and
body, while the outputs have not settled.

Change: the new charge path of boot_forward_mv, attempt 4 (an NMOS charge device in a tub of its
own, with a pumped gate).

Run: copies of the sine deck with pd high until 3.1 us and the phase generator's NOR pair given a pd
input, 7 us with ngspice (scratch runs w1_tt and w1_ss_cold).

Figure: 325.7 mV at tt and 499.4 mV at ss_cold, both on the switch's drain (the top plate) against
its body and gate 1.6 to 2.4 ns after pd falls. With every phase low in power-down, the bottom
plates float, and the first early phase then joins a bottom plate to vbot, which lifts the floating
top plate by about 0.6 V to 2.14 V at tt (checked with the bottom plate saved, scratch run h_tt).
Among the bootstrap's own devices the worst pairs were 173.0 mV at tt (the pump's drive against vss)
and 430.9 mV at ss_cold (the upper plate against the boosted gate at a hold start), which attempts 5
and 6 deal with. Not kept.
