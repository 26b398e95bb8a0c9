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
to about -0.1 % (gain and settle benches, tt, schematic).

The rest of the memory came from the order in which the holding path let go. Its PMOS switch to the
summing node and its top-plate gate both opened on the main phase edge, the switch last, so the top
gate's charge, which depends on the held level, reached the shared summing node through Cs. A copy
of the settle deck at tt showed +6.3 mV differential on the summing nodes in the gap after a +500 mV
output, and the next path inherited it. The summing-node switch now takes the early complement of
the hold phase (a sampler port heb, p2eb for path A and p1eb for path B), so it opens first and the
top gate's charge lands on the floating bottom plate, which is reset to vbot in the next track
phase. The gain bench now holds its eight levels in a scrambled order, so that a fit can tell the
memory from the gain. At tt it gives a memory term of +0.0027 % and a gain error of 0.045 %
(``signoff sim signoff/crest_hold.toml gain --corner tt``, schematic with wire loads).

Note that the output now runs open-loop for the last lead time of each hold, after heb opens. It
moves by about 42 uV after a full-scale step at tt (0.008 % of the held value), which the settle
figure counts because it is measured against the level 1 ns before the hold ends.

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

Output common mode set by mismatch in the CMFB replica
------------------------------------------------------

A mismatch row on the loop deck's DC output common mode (30 samples at tt) failed at 33 mV in its
worst sample, with two of 30 over the 20 mV that the output CM error allows. The SC-CMFB is
proportional, so its static error is the gap between vbcm and the gate voltage at which the OTA's
CMFB sinks balance their leg. Only half of the sinks were on vcmg, so a folding-current error of
1 % (0.2 uA of 20 uA) became 4 % of the CMFB half's 5 uA. Printing vbcm and vcmfb in every sample
gave a spread of 11.5 mV (one sigma) in their difference. A replica four times larger, in units
identical to the OTA's, cut that to 7.3 mV, so the half-scale replica's own mismatch made about
four fifths of the variance. Scaling its W and L by three instead, at the same current, moved its
threshold and broke the replica outright, because a unit only mirrors the OTA if it has the same
length. A larger replica in identical units costs 30 uA, which the power limit does not leave.

Every sink unit now takes vcmg (the fixed half is gone), and so does the replica's. The same current
error then meets twice the gm. The spread of the difference fell to 5.6 mV and the worst of 30
samples to 16.3 mV (loop bench with mismatch at tt, schematic, run on a copy). The CM loop's phase
margin stayed at 87 to 89 degrees at tt, ss_cold and ff_hot, and the power-up CM error fell from
0.91 to 0.37 mV at tt.

Summing node coupled to its own output in the drawn core
--------------------------------------------------------

The first extracted pass measured a memory term of 0.035 to 0.050 % at the four corners, against
0.003 to 0.020 % on the schematic. The extracted core held 0.32 fF between sump and outp and the same
between sumn and outn. In hold that capacitance lies in parallel with Cs, and it is never reset, so
each held sample keeps Cc/Cs (0.32 fF against 1.02 pF, 0.031 %) of the previous output. The summing
nodes' gate tracks ran out to their side channel across the output strap. The summing-node strap is
now innermost in each channel, so its tracks cross no other strap, and the tail strap runs between it
and the output strap. The coupling fell to 2 aF, and the memory term at tt to 0.0033 % (gain bench,
extracted core).

Memory fit read a bent transfer as memory
-----------------------------------------

After the layout fix, path B still read 0.022 % at ss_hot and path A 0.005 %. The settle bench showed
no slow tail (the output moved by less than 1 uV between 200 ns and the end of the hold), and the
step at the end of each hold depended on the held level only. The held samples of the gain bench bent
by about -0.003 x^3 at ss_hot, with residuals of 120 uV from a straight line, and over eight samples
a fit of input and previous sample alone gave part of that bend to the previous sample. The memory
fit now carries x^2 and x^3 terms as well (the previous sample stays nearly independent of them,
with a variance inflation of 1.4). Both paths then read 0.013 to 0.014 % at ss_hot.

Skew servo read its own switches
--------------------------------

The two paths sample on opposite clock edges, and the phase generator's input inverter trips away
from vdd/2 at the ss corners and the skewed crossings, so skew_ps reads 40.2 ps at ss_hot and 138 ps
at the sf crossing against 20 ps. A servo was tried on copies of the phase generator. It sampled a
slowed copy of the clock (a poly resistor into a MIM capacitor) at each path's sampling instant and
trimmed the input inverter's threshold until the two samples lay symmetric about vdd/2. The samples
are caught on a falling slope for one path and a rising slope for the other, at different levels, so
the sampling switches' lag and charge differ between the two. That offset was about 160 ps of skew
with the loop opened at tt, larger than the error it was meant to remove. No fix was found in this
stage, and the generator was left as it was. The three attempts are in doc/attempts/.

Model read the loop deck's loaded gain
--------------------------------------

The model bench first took the OTA's gain from the loop deck's loop gain at 1 kHz. The deck's
10 Mohm DC fixtures load the outputs there, so it read 1260 (62 dB) at tt against 3215 (70.1 dB) on
the core's own DC deck. The closed-loop gain of the model came out 0.05 % low, and each path's gain
mismatch read +0.044 % to make up for it, although the paths differ by less than 0.001 %.
model_match_mv was not affected. The bench now runs the core's DC deck for the gain and keeps the
loop deck for the feedback factor and the time constant, and the path mismatch reads -0.009 % at tt.

Tracking switch budgeted by its worst Ron
-----------------------------------------

The input switch was sized so that its worst Ron over 0.65 to 1.15 V met 2 kohm at ss_cold, and the
switches bench read 1.79 kohm there. Its Ron still moved from 37 ohm at 0.65 V to 1.79 kohm at
0.925 V, because the NMOS half's gate drive falls with the level and the PMOS half only takes over
near the top. The bottom plate opens first, so the top plate holds the input as it was one tracking
time constant earlier, and that time constant moved by about 2 ns with the level. Held samples of a
full-scale sine at 906.25 kHz (the nyquist bench, extracted core) read an SFDR of 51.0 dB at ss_cold
and 71.1 dB at ss_hot, with the third harmonic on top, while every row of the specification was met,
since no bench drove the sampler faster than 5/64 of fs. A budget on the worst value bounds the
settling of the track phase and not the linearity of the sampling instant. The NMOS half is now
bootstrapped in a p-well of its own (see the datasheet's bootstrap section), and the lag_spread_ps
row holds Cs (Ron max - Ron min) over the range to 50 ps at every corner.

Clock coupling onto the CMFB capacitors in the drawn core
---------------------------------------------------------

The extracted pass read 2.23 mV of output CM error after power-up at tt, against 0.37 mV on the
schematic, while the frozen loop deck put the DC point within 0.02 mV of vcmref, so the difference
was charge that the phase edges left on the switched capacitors. The startup deck of that run was
rerun with ngspice on copies of its netlist with groups of the core's 243 extracted capacitors removed
or changed. Without any of them it read 0.36 mV, without the 79 clock couplings 0.56 mV, and without
the 32 couplings from the clock lines to the four C1 plates 0.76 mV. The plates on the vcmfb side
decide it. Making the true and complement couplings of each gate-side plate to its share phase equal
(eight capacitors) gave 0.41 mV, while the same change on the charge phase, or on the output-side
plates, changed nothing. Each gate-side plate took 0.09 to 0.12 fF more from the share phase's
complement (p2b for pair A, p1b for pair B) than from its true line. Part of it was the half-size
dummy on vcmfb, which is gated by that complement and sat next to the plate's outer strip of the vcmfb
switch. The vcmfb switch now has the plate on its inner strip and vcmfb on both outer strips (the
schematic's junction areas follow), which halves the excess and brings the error to 1.47 mV in the
same rerun. Running p1 and p2 tracks through the PMOS switch band as well, so that the capacitor
straps cross true and complement lines alike, gave 1.53 mV and was not kept. The rest, about 0.04 fF
a plate, is in the straps' crossings of the complement tracks and is left as it is, inside the 20 mV
limit.

First cuts of the bootstrap
---------------------------

The bootstrap went through several first cuts, each run on the switches bench and on short copies of
the sine deck at the four corners.

- The cascode's source, which floats while tracking, crept above vdd at ff_hot and forward-biased its
  own p-well. A long, weak keeper now holds it at vdd while tracking.
- Two of the kit's model bins fail at ff_hot: PMOS fingers of 1 um gave a negative saturation
  velocity and lvt NMOS fingers of 2 um a negative channel-length modulation. The bootstrap uses
  0.55 um PMOS fingers and 5 um lvt fingers, as the rest of the sampler does.
- The floating lower plate dipped below vss while the gate charged. The reset now lets go only once
  the gate has risen (its gate comes from the cascode's source through an inverter), and the transfer
  device is narrow, so the gate charges over about 1 ns.
- The cascode saw 1.74 V from drain to source at ss_cold when the hold began. It is now a wide lvt
  device, and the pull-down below it is long, so its source falls more slowly than its drain.
- The charge device's drain junction was forward-biased by 0.27 V at the start of each hold, when
  the lower plate drops to vss and pulls the upper plate below vdd. A 16 um by 16 um capacitor with a
  6 um charge device and a 1.5 um reset keeps the upper plate within 0.15 V of vdd.
- The edge of s kicked the enable node above vdd until the devices on it were cut to minimum width.
- The kit's p-well to deep n-well diode stopped every transient with "timestep too small" near zero
  bias, so the junction is left out of the netlist and the forward-bias row reads it from the lower
  plate's level against vdd.
- The first transient switches bench read a false Ron from a run that had stopped early, because a
  measurement past the end of the run returns the last sample. Each reading now checks its time.
- The model bench refused the switches log, because ngspice's table of initial node voltages also
  starts lines with track_ nets. Only lines with an equals sign are read now.

Bench and fault upkeep
----------------------

- The CMFB refresh fault's patch stopped applying once the vcmfb switches' junction areas and their
  comment changed, because its context held those lines. It was made again from the changed file.
- The sine deck first saved only the bootstrap's own nets, and the post script refused the run for
  want of v(xdut.p1), which the input switch's enable devices touch. The deck now writes the phase
  lines that the bootstraps take as well.
- A first cut of the shared coherent record gave the spur bench 464 cycles in 1024 samples, which
  share a factor, so every seed failed in a two-seed check run. The record now repeats the 29-in-64
  record, as the bench did before, and the check run gave the same spur figures as CI.

Headroom lost in the power cut
------------------------------

Doubling the reference diode alone halved every unit's current, but the vbnc and vbpc diodes then
sat at a lower Vgs and took the OTA's margins with them. At ss_cold the sinks were left 0.039 V above
Vdsat (0.076 V before) and the folding sources 0.061 V (0.079 V before), read from operating points
of the frozen loop deck. The vbnc diode went from L = 4 to L = 6 um and the vbpc diode from L = 2 to
L = 3 um, which gives 0.099 V and 0.116 V at ss_cold. A longer pair (L = 8 and 4 um) was tried too and
dropped, because it lowered vbot to 1.338 V at ss_cold, below the level that the PMOS switches on vbot
were sized for.

A third harmonic from the summing-node switches' leakage
--------------------------------------------------------

At ff_hot the held samples of a full-scale sine near fs/2 carried a third harmonic of -77.2 dBc, where
the model gave -86.8 dBc. Copies of the nyquist deck at ff_hot (schematic) located it:

- it did not change when the held value was read anywhere from 150 ns into the hold to its end, so it
  is no settling tail;
- it fell to -99.9 dBc at 531.25 kHz and is -105.6 dBc at 156.25 kHz, much steeper than a tracking
  lag would give;
- a 1 ohm source and a 100 pF capacitor on vbot left it where it was;
- the voltage across each Cs was clean when the input switch opened and carried the harmonic from
  the first 100 ns of the hold on, so charge left the capacitor while the OTA slewed.

At the start of a hold after a large step the summing node is kicked from vbot, about 0.3 V below
vdd, to vdd or just above it (38 mV at ff_hot). The PMOS switches that join it to vbot while it
floats (the holding path's bottom-plate switch and the tracking path's summing-node switch) have
their gates at vdd and then leak in deep subthreshold, and the charge lost grows exponentially with
the kick, so with the step. Near fs/2 every step is close to full scale, which is why the harmonic
grows so fast with frequency. With those switches at L = 0.25 um (widths scaled to keep their Ron)
the copy gave -103.7 dBc.

On the changed netlist, ``signoff sim signoff/crest_hold.toml nyquist --corner ff_hot`` (extracted
core) gave -102.2 dBc of third harmonic and 95.2 dB of SFDR. The hold switch from the bottom plate
to the summing node, first made 4.2 um wide at L = 0.25 um to keep its width-to-length ratio, read
5.3 kohm at ss_cold against its 5 kohm row, because the longer channel's threshold is higher. At
6 um it reads 3.9 kohm (switches bench at ss_cold).

Both phases high during the supply ramp
---------------------------------------

With pd entering the phase generator only at its feedback NANDs, the NORs were held low during the
ramp, but the long-channel lead chain behind them came out of the ramp in the wrong state. In the
wake run at tt p1 and p2 rose together to vdd for 11 ns near 0.93 V of supply, with pd high, and
when they fell the reset took each bootstrap's upper plate 0.17 V below vss under a boosted gate
still at 0.26 V: 404 mV of forward bias on the transfer device's drain, over the 300 mV row. The
stage after the lead chain is now a NAND with pdb, so pd holds the main phases after the slow
chain. boot_forward_mv then read 244.1 mV at tt (wake bench). The planted fault that leaves pd off
one feedback NAND no longer moves p1, which the main NAND holds, and is caught on the early phases
instead (pd_phase_mv).

Frozen decks closed the output park
-----------------------------------

The small-signal decks hold the clock high, so the park count, a shift register clocked by the
phases, has no defined DC state. At ff_hot the operating point left its last latch at 0.9 V and the
park closed, so the outputs sat on vcmref and the model bench refused a loop gain of 0.02 at 1 kHz.
The frozen decks then held the core's park open and its complement high from sources, as the filled
count did. The count has since given way to the bias network's release delay, which has a DC state
(its sink holds its capacitor at vss with pd low), and the frozen decks take park and parkb from the
phase generator again.

Park count emptied at the start of the decks from .ic
-----------------------------------------------------

With eight stages the park count takes eight periods to fill, longer than the four cycles that the
decks from ``.ic`` run before they measure, so those decks start with the count filled. The first
cut set only the slaves' outputs. The clock starts with p2 high, when every slave copies its master,
and at sf_cold, fs_cold and ff_hot_rc_high the operating point had left the masters empty. The
count emptied at t = 0, the park held the outputs on vcmref for 8 us, and the nyquist bench read 20.3
to 22.3 dB of SFDR there (``make crossings``), while the settle bench at ff_hot_1v62 found no step.
The decks then set the masters as well. The count is gone since (Park count a third of every
whole-circuit run), and the release delay that replaced it needs no initial condition.

Park released before vbcm was back
----------------------------------

The first park count held the outputs for four clock periods after pd fell. In the wake run at
ss_cold vbot came back within about 1 us, but vbcm stayed near 0.04 V until about 3.3 us after pd
fell, because every track phase draws the bottom plates' charge from vbot while the park holds the
outputs (a copy of the wake deck with the bias nets saved, extracted core). The park let go with
vbcm at 0.19 V, the output common mode rose to 1.57 V, and at the next hold end vdd plus 132 mV stood
across an input switch (boot_overstress_mv). A count of eight stages then met the row (76.6 mV at
ss_cold), and the release delay that replaced it holds the park 13.1 us at ss_cold, where the row
reads 77.9 mV (wake bench, extracted pass of the CI run on commit 12f525d).

Spur bench against the held samples
-----------------------------------

The spur bench fitted each mismatch sample's path gains, offsets and whole sampling instants from
four held samples a path of a 750 kHz sine on that sample's own whole circuit. Checked against the
nyquist bench with the same samples at tt, it read 3.9 to 27.6 dB more image at the first five,
because its fits gave path B about 0.011 % more gain and about 9 ps more lag than path A, which the
held samples near fs/2 did not show.

The fits were at fault. A path's third harmonic, about -90 dBc, lands on its fundamental when four
samples a quarter cycle apart are all that a path gives, and four samples leave a fit of gain, phase
and offset badly conditioned. Fitted the same way, four samples a path of the nyquist bench's own
record at tt gave a difference of the paths' gains from -2.8e-5 to 1.1e-4 and of their instants from
-12 to 2 ps, depending on where the four fell, against 1.4e-6 and -5.1 ps from all 32 samples a path,
whose image, -96.8 dBc, is the one that the bench's spectrum gives. Eight samples a path at the
nyquist bench's own tone, fitted beside a third harmonic, gave -94.5 to -97.2 dBc from any window
after 2 us (scratch fits of the nyquist bench's record at tt on the schematic). The spur deck now runs
that tone, 906.25 kHz, for three warm-up periods and six held samples a path (six for CI time; at
five seeds of the nyquist bench's records eight did no better). Against ``make nyquist-mismatch``
on the same circuit and samples (commit 12f525d, extracted core, spur bench of that commit's CI
run), it now lies within 3 dB of the held samples' image at 25 of the 30 samples, and within 2.1 dB
at all 21 whose image is above -90 dBc; in the worst sample both read -74.6 dBc. At the first five
it is 1.1, 0.8, 0.9, 1.2 and 1.1 dB off. The five misses all have an image from -92.5 to
-117.2 dBc, where six samples a path leave the fit about as far off as the image itself (up to
15.3 dB at -117.2 dBc). On commit 54a7cb0, before vbot's capacitor doubled, the same comparison
gave 25 of 30 as well, with the fourth of the first five 3.5 dB off at an image of -90.0 dBc.

Park count a third of every whole-circuit run
---------------------------------------------

The eight-stage park count held the output park for eight clock periods after pd fell with 160
transistors, which every whole-circuit deck carried, and which switch on every phase edge. It was
160 of the circuit's 526 transistors and a third of each run's time (the nyquist bench at tt took
213.5 CPU-seconds with it and 142.7 on a copy without it), and CI took 21,931 CPU-seconds against a
budget of 10,000. The park's release now comes from a delay in the bias network: a capacitor
precharged in power-down and discharged from a vbn-mirrored sink, read by a detector with feedback,
seven devices in all. It is taken from the bias, as the park must wait for vbot and vbcm, and it
released the park 8.4 us after pd fell at ss_cold with its first sink, 13.1 us with the longer one
that a crossing asked for (wake bench); the nyquist bench at tt then took 136 s with the same
sfdr_db, 90.5 dB. The frozen decks no longer need sources on the park, because
the delay has a DC state: with pd low its sink holds the capacitor at vss.

Replica's mismatch over the row once the samples were redrawn
-------------------------------------------------------------

Removing the park count changed the order in which the simulator draws each device's mismatch, so
every mismatch sample was a new draw. loop_dc_cm_mismatch_mv, met at 16.7 mV before, read 21.5 mV in
its worst of 30 samples at tt (sigma 4.7 mV), over its 20 mV. The half-scale replica was still about
four fifths of the variance: with the replica's mismatch turned off in a copy of that sample's deck
the error fell to 7.7 mV, with the core's turned off to 14.1 mV. At the 1.25 uA unit a full-scale
replica costs 5 uA, which the power budget now leaves, and the worst of 30 samples fell to 8.9 mV
(sigma 2.6 mV, loop bench at tt on the drawn core). power_budget_uw rose to 84.0 uW at tt (sine
bench on the drawn core), against its 90.


vbot back too fast for the summing nodes at a cold fast crossing
----------------------------------------------------------------

With the full-scale replica and the release delay, ``make crossings`` read boot_overstress_mv at
285 mV at ff_cold_1v62, where the eight-stage count's circuit had read 67 mV. A copy of the wake deck
there with vbot, the summing nodes and the top plates saved showed why. With twice the current, vbot
rose from 0.02 to 0.88 V within 250 ns of pd falling, while the summing nodes, which come back only
with the sampling, stayed near 0.14 V. When path A's hold ended and its early phase took its bottom
plates from the summing nodes to vbot, they rose by about 1 V, and the floating top plates went to
1.86 V for the few nanoseconds before the input switch closed. The release delay played no part: the
kick came 0.9 us after pd fell, with the park closed, and a longer delay (L = 14 um for the sink in
place of 8 um) left it at 288 mV. vbot's decoupling capacitor now doubles with the replica, 42.4 um
square, so vbot returns at the rate it did from the half-scale replica, and the crossing reads
67.5 mV (wake bench at ff_cold_1v62, scratch run). The longer sink stays, for margin on vbcm's
return there (release 9.6 us at ff_cold_1v62, 5.7 us with the shorter sink).

Park not held when pd fell at the end of the supply ramp
--------------------------------------------------------

The datasheet allowed pd to fall as soon as vdd was in range, as the startup bench does, and gave
the release delay from then. The wake bench, which holds pd high for 3 us after the ramp, was the
only one that read the park. In copies of the startup deck with the park and the release node
saved, the release capacitor had not charged by the end of the 100 ns ramp, so the park was already
open when pd fell at ss_cold and ss_hot and opened early at tt. Read from the bias netlist (ready
was not saved), the capacitor starts the ramp at 0 V, the detector raises ready, and ready's
feedback NMOS (L = 2 um) then pulls against the minimum precharge PMOS while vdd comes up. With the
outputs not parked, boot_overstress_mv went over its limit at ss_cold and ss_hot, while cm_error_mv
stayed met. The circuit is unchanged. The datasheet now asks for pd high for 3 us with vdd in range
and gives the figures of those runs under Power-down and power-up.
