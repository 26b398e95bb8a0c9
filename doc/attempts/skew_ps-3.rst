skew_ps, attempt 3
==================

Change, on the copy of attempt 2: the slowed clock's time constant cut to about 0.65 ns (poly resistor
about 4.3 kohm), so that it crosses vdd/2 near the sampling instants and both samples sit near mid
supply, where the transmission gates are most nearly balanced. The servo loop was opened and its
output held by a source at 0.6, 0.9 and 1.2 V, to read the sensing alone after 4 us at tt (plain
schematic, ngspice directly). The same was run with plain top-plate sampling on the early phases.

Figure: the samples now sat at 1.07 V and 0.73 V, and the sense read 0.48 mV a picosecond (bottom
plate) and 0.41 mV a picosecond (top plate), the right sign. But at zero skew the averaged samples lay
81 mV (bottom plate) and 60 mV (top plate) below the reference, an offset of about 160 ps. The
reference capacitors sample the rails, where one half of each gate is fully on and the other off,
while the clock samples sit near mid supply, so their switches leave different charge. The
comparison needs a reference taken on the same kind of switch at the same level, and a sampling lag
matched within a few picoseconds between a rising and a falling slope, at every corner. We did not
find one within this stage. The generator of the last release stays, and skew_ps stays open with its
best figure, 40.2 ps at ss_hot.
