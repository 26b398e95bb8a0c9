boot_forward_mv, attempt 4
==========================

Starting point: 406.8 mV at tt and 748.9 mV at ss_cold from power-up on the sine deck, set during
the supply ramp by the PMOS charge device's drain junction on vdd, whose n-well is the upper plate.

Change: the PMOS charge device is replaced by an NMOS (nfet_01v8_lvt, W = 1 um) with its drain on
vdd, in an isolated p-well of its own (the charge tub). A small NMOS joins the tub to the upper
plate whenever the charge device's gate is high, so that in hold the tub sits on the upper plate.
The gate is pumped from the track phase through a 41 fF MIM capacitor driven by a local inverter of
s, whose pull-up is slow (0.42/1 um) so that the lower plate is back on vss before the gate lifts.
In the same tub, a diode-connected NMOS from vdd holds the pumped gate a threshold below vdd, and an
NMOS with its gate on the upper plate brings it back to vdd while tracking.

Run: copies of the sine deck with pd high until 3.1 us, the phase generator's NOR pair given a pd
input, and every new node saved, run for 7 us with ngspice (scratch runs w1_tt and w1_ss_cold).

Figure: 699.1 mV at tt and 508.8 mV at ss_cold. The ramp itself now stays under 411 mV at tt. The
worst junction is the source of the two devices on the pumped gate, in the charge tub, at the first
track after pd falls: the gate was pumped only once, during the ramp, so the first fall of the drive
takes it 1.1 V below the tub, which still holds the upper plate's 1.79 V. Not kept.
