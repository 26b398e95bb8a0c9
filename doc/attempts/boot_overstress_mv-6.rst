boot_overstress_mv, attempt 6
=============================

Starting point: attempt 5, with the pump's drive above vdd at each track start and the transfer
device overstressed at each hold start at ss_cold.

Change: a 3 by 3 um MIM capacitor (about 20 fF) from the pump's drive to vss, and a minimum NMOS
from the lower plate to vss with its gate on sb, which starts the lower plate down with the gate
instead of after the reset's inverter.

Run: copies of the sine deck for the full 28.2 us with the new nodes saved (scratch runs g_tt and
g_ss_cold), and the wake copies (scratch runs f_tt, f_ss_cold, f_ss_hot and f_ff_hot).

Figure: on the sine copies, 150.4 mV at tt and 231.2 mV at ss_cold, both again on the top plate in
the first cycles, as before this stage. After the first 3 us no pair exceeds vdd by more than 80.6
mV. On the wake copies, 342.4, 511.2, 226.4 and 201.9 mV at tt, ss_cold, ss_hot and ff_hot, on the
top plate at wake. Kept.

On copies of the wake deck from main with the new nodes saved (scratch runs wk_tt, wk_ss_cold,
wk_ss_hot and wk_ff_hot, 31.6 us), 158.9 mV at tt, 228.7 mV at ss_cold and 156.7 mV at ss_hot, on
the top plate in the first cycles after pd falls, and 90.2 mV at ff_hot, met. No pair of the
bootstrap's own devices exceeds vdd by more than 90.2 mV there.

Analysis: among the bootstrap's own devices no pair now exceeds vdd by more than 95.8 mV in any of
these runs, the worst being the phase line s, which overshoots vdd, against vss at the pump's
pull-down at ss_cold. What is left is the top plate, which touches the switch's drain: in the first
cycles it follows outputs that have not settled, and at wake it is lifted by its bottom plate, which
floats in power-down and is joined to vbot by the first early phase. Both are set by the outputs and
the plates' own switches, which the park and the phases' wake sequence are meant to hold. A sampler
change cannot meet the row while the top plate rises above vdd with the switch's gate and body on
vss, because the switch must stay off in hold.
