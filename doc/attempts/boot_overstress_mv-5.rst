boot_overstress_mv, attempt 5
=============================

Starting point: attempt 4. The figure on the wake copies is set by the floating top plate at wake,
so this attempt reads the charge path on the sine deck as it stands (pd low from t = 0), where the
outputs and plates run from the start.

Change: the charge path of boot_forward_mv, attempt 5, with the tub capacitor of attempt 6 there.

Run: copies of the sine deck for the full 28.2 us with the new nodes saved (scratch runs s_tt and
s_ss_cold), and the wake copies (scratch runs oc_tt, oc_ss_cold, oc_ss_hot and oc_ff_hot).

Figure: on the sine copies, 157.4 mV at tt and 431.3 mV at ss_cold. At tt the pump's drive rises 157
mV above vdd at each track start, kicked through the gate of its long pull-up. At ss_cold, at each
hold start, the boosted gate reaches vss while the lower plate still waits for the reset's inverter,
so the upper plate stands at the input plus vdd, 2.05 V across the transfer device. On the wake
copies, 342.3, 510.9, 225.9 and 201.8 mV at tt, ss_cold, ss_hot and ff_hot, all on the top plate at
wake as in attempt 4. A wider reset (3 um) with a stronger inverter pull-up (2 um) gave 394.6 mV at
ss_cold (scratch run pDR_ss_cold). Not kept as it was.
