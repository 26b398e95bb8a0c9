boot_forward_mv, attempt 3
==========================

Starting point: as in attempts 1 and 2. Making the upper plate follow vdd drags the lower plate up
with it, and holding the lower plate leaves the upper plate behind.

Change: the charge device is four times wider (W = 24 um in twelve fingers), so that its current
below threshold keeps the upper plate closer to vdd. A run before this one also tried to give the
lower plate the p-well to deep n-well junction that the drawn well has, with the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn (120 um2, 46 um), which would tie the lower plate to
vdd while it ramps. That transient stopped at 12.5 ns with "timestep too small" on the supply
source, as the model's 0.9 nohm series resistance had done in the switches bench before, so the
junction is still left out of the netlist.

Figure: 445.7 mV at tt and 837.0 mV at ss_cold, from copies of the sine deck run for 3 us (scratch
runs a5_tt and a5_ss_cold), both on the switch's source junction, because the lower plate now rises
further. Not kept.

Conclusion: below about 0.75 V of supply no device of the bootstrap is above threshold, and the
phase generator gives no defined hold or track state, so the bootstrap has no state of its own to
start from. The figure needs a defined state at power-up, for example phases that reach their hold
levels before the supply passes a threshold, or a power-on reset that holds the lower plate on vss
and the boosted gate low. Both touch the phase generator and belong with the power-down mode, whose
wake-up has the same need. The row stays open with 406.8 mV at tt and 748.9 mV at ss_cold.
