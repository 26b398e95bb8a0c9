Design failures
===============

Each entry is a failure met while building crest-hold, with its cause and the fix that went in.

Fingered mirrors off-ratio at the process corners
-------------------------------------------------

The first bias and OTA netlists built ratioed devices with ``nf`` (the tail as one W=8, nf=8 device
against a W=2, nf=2 replica). At tt the replica predicted the CMFB gate voltage to 0.15 mV, but at
ss_cold, ss_hot and ff_hot it was 7 mV off, which is a third of the output common-mode limit.
The kit's corner shift of the threshold is scaled by each instance's total width (a 7/w term),
so an nf=8 device and an nf=2 device of the same finger width sit at different thresholds
away from tt. Every ratioed device is now a set of separate unit instances of one width. After
the change the replica matched the OTA to 0.2 mV at all four corners (operating point of the OTA
with an ideal common-mode loop, run outside the configuration while sizing).

Fixture leakage in the frozen small-signal decks
------------------------------------------------

The loop, cmloop and noise decks first used 1 Gohm fixtures across Cs, C2 and C1. The loop deck then
reported a DC output common mode 5.9 mV from vcmref and summing nodes 7.7 mV from vbot at tt. A
print of every device current in the CMFB showed about 1.5 pA a junction, the simulator's gmin,
draining vcmfb and the summing nodes, and 6 pA across 1 Gohm is 6 mV. The fixtures are now 10 Mohm
with noisy=0. Their corner with 1 pF is 16 kHz, far below the 19 MHz crossover, and the DC errors
fell to 0.08 mV and 0.07 mV (loop bench, tt, schematic).

Held value depends on the previous sample (open)
------------------------------------------------

At tt the gain bench measures slopes of 0.9973 (path A) and 0.9961 (path B), a gain error of 0.39 %
against the 0.3 % limit, while the settle bench holds 501.38 mV for a 500 mV input. Fitting the held
samples of both benches gives an error of about -0.07 % of the new input and -0.35 % of the
previous held value (the other path's sample). The output has settled to 2 uV by 400 ns, so this
is a charge carried from one hold phase into the next, not slow settling. Diagnostic runs on a copy
of the settle deck at tt ruled out several suspects. The error moved from 1.38 mV to 1.26 mV with
reltol 1e-5, to 1.09 mV with a quarter-size input switch, and not at all with the bottom-plate
dummies removed. A half-size step gave 0.95 mV, so the effect is not linear in the step. The
cause is not found yet. The gain row stays on the pending list with its figure.
