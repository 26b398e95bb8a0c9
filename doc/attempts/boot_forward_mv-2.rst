boot_forward_mv, attempt 2
==========================

Starting point: as in attempt 1, 406.8 mV at tt and 748.9 mV at ss_cold, set by the upper plate
lagging vdd during the ramp while the charge device conducts below its threshold.

Change: the charge device is a low-threshold PMOS (pfet_01v8_lvt, W = 6 um, L = 0.35 um, the
device's shortest length), so that it conducts earlier in the ramp.

Figure: from copies of the sine deck run for 3 us with ngspice, 534.2 mV at tt and 825.3 mV at
ss_cold. The upper plate now follows vdd, but the lower plate, which nothing holds while the phases
are undefined, follows the upper plate through the capacitor, and its p-well forward-biases the
enable devices' drains at tt and the switch's source at ss_cold. Not kept.
