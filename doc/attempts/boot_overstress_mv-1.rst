boot_overstress_mv, attempt 1
=============================

Starting point: the sine bench (``signoff sim signoff/crest_hold.toml sine --corner tt``, extracted
core, sampler schematic) read 150.6 mV at tt and 201.3 mV at ss_cold against 100 mV. The worst pair
at tt is the switch NMOS's drain (the top plate) against its body (the lower plate, on vss in hold),
3.7 ns after a hold phase ends in the first 2 us. In those cycles the output common mode has not
settled (the outputs start near 1.7 V and reach their range after about 3 us), so the top plate
holds about 1.74 V, and the opening hold switch's PMOS half adds about 0.16 V of charge to it while
it floats. In steady state the pair stays below 70 mV at tt.

Change: the PMOS half of the hold switch to the output is halved (24.75 um in 45 fingers), so that
less of its channel charge lands on the floating top plate.

Figure: 82.6 mV at tt but 185.4 mV at ss_cold, from copies of the sine deck run for 3 us with
ngspice, and ron_hold_top_kohm rose to 6.71 kohm at ss_cold against 5 kohm (``signoff sim
signoff/crest_hold.toml switches --corner ss_cold`` on a copy of the project). Not kept.
