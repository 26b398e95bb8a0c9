skew_ps, attempt 2
==================

Change, on the copy of attempt 1: bottom-plate sampling of the slowed clock, as the main sampler does.
Each sampling capacitor (50 fF) has its MIM top plate switched to vss by an NMOS on the path's early
phase, which opens at the sampling instant, and a transmission gate (2 um lvt NMOS, 6 um PMOS) from the
slowed clock on a copy of the early phase delayed by two inverters. The reference became four more
such capacitors, two sampling vdd and two sampling vss on the same switches and phases, so that the
charge left by the vss switches appears on both sides of the comparison.

Figure: from power-up at tt (15 us, plain schematic, ngspice directly) the skew was +11.4 ps and
still moving, with the averaged samples at 1.016 V against a reference of 0.936 V. Waveforms around
each sampling instant showed why. Between the bottom switch opening and the top gate opening, the
slowed clock moves by about 0.2 V. It pulls the floating plate below vss after path A's instant and
above vss after path B's, and the vss switch conducts back for one sign only. Path A's capture read
0.07 V above the slowed clock at its instant and path B's 0.02 V below. The servo was not kept.
