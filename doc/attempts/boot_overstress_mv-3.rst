boot_overstress_mv, attempt 3
=============================

Starting point: attempt 2, whose floor was too weak for the first hold.

Change: the floor device is ten times wider (W = 10 um in two fingers).

Figure: from copies of the sine deck run for 3 us, 55.1 mV at tt, but 121.4 mV at ss_cold, now
98.8 ns into the supply ramp between the lower plate and vss, and boot_forward_mv read 685.3 mV at
tt and 816.9 mV at ss_cold, on the switch's source junction during the ramp. Not kept.

Conclusion: resting the gate and the body above vss removes the overstress of the first cycles,
where the outputs have not yet settled, and it is worth having once the bootstrap starts from a
defined state. What is left in both bootstrap rows is the supply ramp itself, in which no device of
the bootstrap is above threshold and the phases are undefined (see boot_forward_mv, attempt 3). The
row stays open with 150.6 mV at tt and 201.3 mV at ss_cold.
