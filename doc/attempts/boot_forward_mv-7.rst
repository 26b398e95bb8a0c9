boot_forward_mv, attempt 7
==========================

Starting point: on the wake bench, 404.1 mV at tt, 424.4 mV at ff_hot and 429.5 mV at ss_cold. At
tt and ff_hot it was the transfer device's drain (the boosted gate) over its n-well (the upper
plate) about 62 ns into the supply ramp, at ss_cold the lower plate over the deep n-well at t = 0.
Saved waveforms of the wake run at tt showed p1 and p2 both at vdd from 51.5 to 62.5 ns, with pd
high: pd reached the phase generator only at its feedback NANDs, and the long-channel lead chain
behind the NORs came out of the ramp in the wrong state. When the phases fell, the reset took the
upper plate to -0.17 V under a boosted gate still at 0.26 V.

Change: the stage after the lead chain is a NAND with pdb (series NMOS 0.84 um each, a minimum PMOS
on pdb), so pd holds p1 and p2 low and p1b and p2b high behind the slow chain. The same run also
carried the eight-stage park count of boot_overstress_mv, attempt 7.

Run: ``signoff sim signoff/crest_hold.toml wake --corner C`` at each corner, extracted core (runs
build/run/wake_tt, wake_ss_hot, wake_ff_hot and wake_ss_cold of this stage).

Figure: 244.1 mV at tt, 228.1 mV at ss_hot and 192.2 mV at ff_hot, met, and 429.5 mV at ss_cold,
missed. Kept.

Analysis of ss_cold: unchanged from attempt 6. The wake deck drives the inputs to 0.9 V from t = 0
while vdd is still 0 V, and the operating point puts the lower plate, whose p-well touches the input
switch's n+ regions, where the simulator's junction conductances (gmin, 1 pS each) divide, because
the kit's saturation currents at -40 C are near 1e-20 A. Nothing conducts while vdd is 0 V, so no
device can set the plate. With a real junction's leakage the forward-biased well junction would
carry the reverse leakage of the others at a few tens of mV; that estimate was not simulated. After
t = 0 no junction exceeds 300 mV at ss_cold in this run. The row stays open at ss_cold.
