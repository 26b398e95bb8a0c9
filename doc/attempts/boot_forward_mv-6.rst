boot_forward_mv, attempt 6
==========================

Starting point: attempt 5, with 276.6 mV at tt set by the charge tub, which its drain junctions on
vdd lift during the ramp while nothing holds it.

Change: a 3 by 3 um MIM capacitor (about 20 fF) from the charge tub to vss on each side. Two changes
made for boot_overstress_mv (attempt 6 there) came with it: a 20 fF load on the pump's drive, and a
minimum NMOS on sb that starts the lower plate down at the start of each hold.

Run: the copies with every phase output forced to its hold level by pd, 7 us (scratch runs f_tt,
f_ss_cold, f_ss_hot and f_ff_hot), and, for the sine deck as it stands (pd low from t = 0), copies
run for the full 28.2 us with the new nodes saved (scratch runs g_tt and g_ss_cold).

Figure: with pd high through the ramp, 236.1 mV at tt, 207.9 mV at ss_hot and 220.8 mV at ff_hot,
met, all on the transfer device's drain over its n-well about 50 ns into the ramp, and 428.5 mV at
ss_cold. With pd low from t = 0, 386.5 mV at tt, on the same junction while the free-running phases
put the path into track before the upper plate is charged, and 428.5 mV at ss_cold. After the first
3 us no junction exceeds 175.1 mV in any of these runs. Kept.

The wake deck, once merged from main, was run the same way, copies with the new nodes saved (scratch
runs wk_tt, wk_ss_cold, wk_ss_hot and wk_ff_hot, 31.6 us). Its phase generator does not yet hold the
phases with pd, and both phases rise for about 8 ns near 1 V of supply. It read 386.3 mV at tt,
428.5 mV at ss_cold, 540.0 mV at ss_hot and 426.4 mV at ff_hot, all during the ramp: the phases fall
back to hold, the reset takes the lower plate to vss, and the upper plate, which the capacitor holds
below the lower plate, goes below vss under the transfer device's drain. After pd falls no junction
exceeds 178.1 mV.

Analysis of ss_cold: the deck drives the inputs to 0.9 V from t = 0 while vdd is still 0 V. Its
operating point then puts the lower plate, whose tub touches the inputs, where the simulator's
junction conductances (gmin, 1 pS each) divide: 0.43 V at ss_cold, where the kit's saturation
currents are near 1e-20 A, so the capacitor starts charged backwards. Nothing conducts while vdd is
0 V, so no device of the sampler can bring the plate down. The next worst are the same plate over
the deep n-well 3.4 ns into the ramp (384.1 mV) and, when the reset takes the lower plate to vss
near 1 V of supply, the upper plate pulled to about -0.37 V under the transfer device's drain (371.1
mV). The drawn tub's junction to its deep n-well, which the netlist leaves out, would hold the lower
plate near vdd in that state, but the kit's model for it stops transients here. The row stays open
at ss_cold on these runs.
