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

Held value depended on the previous sample
------------------------------------------

With the first phase generator in place, the gain bench at tt measured slopes of 0.9973 (path A) and
0.9961 (path B), a gain error of 0.39 % against the 0.3 % limit, while the settle bench held
501.38 mV for a 500 mV input. A fit over the held samples of both benches gave about -0.07 % of the
new input and -0.35 % of the previous held value (the other path's sample). The output had settled
to 2 uV by 400 ns, so this was charge carried from one hold phase into the next. Diagnostic runs on
a copy of the settle deck ruled out several suspects: the error moved from 1.38 mV to 1.26 mV with
reltol 1e-5, to 1.09 mV with a quarter-size input switch, and not at all without the bottom-plate
dummies.

The cause was the phase drivers. They had been sized for 40 um of switch gate on each main phase,
while the samplers and the CMFB put about 200 um of lvt NMOS gate on p1 and p2 and about 360 um of
PMOS gate on p1b and p2b, so the switch edges were several times slower than designed. Each main
phase and its complement now has three inverters tapered about 3x a stage, and the phases bench
loads every line with the real gate widths. The gain error at tt fell to 0.14 % and the memory term
to about -0.1 % (gain and settle benches, tt, schematic). The rest of the memory is not explained yet.

Settle bench stepped one way a path
-----------------------------------

The first settle deck alternated the input every half period, so path A always stepped down and path
B always up, and the post script refused it for want of an upward step on path A. The input pattern
now slips by one sample at 6.25 us, so both paths step both ways in the measured window.

Power-up glitch read as a hold phase
------------------------------------

At ff_hot the phase generator gives a short pulse on p2 while the supply ramps, and the sine post
script stopped on it as a hold phase shorter than 1 ns. Hold phases that start before the measured
window are now passed over, with a test that a pulse before the window leaves the figures unchanged
and the same pulse inside it fails the run.
