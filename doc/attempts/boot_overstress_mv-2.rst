boot_overstress_mv, attempt 2
=============================

Starting point: as in attempt 1. The top plate follows the output, and the switch's gate and body
sit on vss in hold, so any output above vdd less 100 mV in the first cycles fails the row.

Change: the pull-down of the boosted gate and the reset of the lower plate land on a floor, a
diode-connected NMOS to vss (W = 1 um) on each side, instead of on vss. The gate and the body then
rest a threshold or so above vss in hold, which leaves the top plate that much more room, at the
cost of about as much of the boost.

Figure: from copies of the sine deck run for 3 us, 57.0 mV at tt and 73.8 mV at ss_cold, both now
met. But boot_forward_mv rose to 699.3 mV at tt: in the short first hold after the ramp the floor
rose to 0.59 V, the lower plate stayed above 1 V, the capacitor did not charge, and in the next
track phase the upper plate sat below vdd. Not kept.
