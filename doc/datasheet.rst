crest-hold datasheet
====================

crest-hold is a double-sampled, flip-around differential sample-and-hold in sky130A for a 10-bit SAR
ADC. It takes a 1 MHz clock and delivers a held sample at the end of every half period, so the SAR
converts at 2 MS/s. Two sampling paths share one fully differential folded-cascode OTA. While path A
tracks the input, path B's capacitors are flipped around the OTA and hold its last sample, and on the
next half period the roles swap. The output common mode is held at vcmref by a switched-capacitor
CMFB with one pair of refresh capacitors per path, so the OTA sees the same load in both phases. The
whole circuit draws 84.0 uW at 1.8 V and 27 C (extracted pass of the last CI run), and under 0.1 uA
at tt with pd high.

::

                +------------------------------ crest_hold --------------------------------+
     inp, inn ->| sampler A (tracks in p1, holds in p2)      core                          |
                |   Cs 1.02 pF a side, bottom-plate sampled  ----------------------------> |-> outp, outn
                | sampler B (tracks in p2, holds in p1) -->  ota: NMOS-input folded cascode |   (1 pF a side)
                |   top plates <---------------------------  cmfb: C2 sense, C1A and C1B    |
     vcmref  -->|                                              refresh, vcmfb = vcmg        |
     ibias   -->| bias: vbn vbnc vbp vbpc, replica vbcm and vbot, ready; off on pd ------> |
     clk     -->| phases: p1 p1e p2 p2e and complements -> samplers, cmfb                  |
     pd      -->|   pd holds every phase off and buffers pdb; park and parkb close the     |
                |   output park (outp, outn to vcmref) until the bias's delay releases it  |
                +--------------------------------------------------------------------------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 34 44

   * - Pin
     - Direction
     - Level
     - Load and drive
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - 84.0 uW at 1.8 V and 27 C, the 10 uA into ibias included (extracted pass)
   * - vss
     - supply
     - 0 V
     - ground and substrate
   * - inp, inn
     - input
     - 0.65 to 1.15 V a side, 1.0 Vpp differential at 0.9 V common mode
     - the tracking path's Cs (1.02 pF a side) through the input switch, 1.79 kohm at ss_cold and
       0.085 kohm at tt (schematic). Specified from a 200 ohm source a side.
   * - outp, outn
     - output
     - 0.65 to 1.15 V a side, common mode at vcmref
     - held differential sample for the SAR capacitor array, 1 pF a side
   * - clk
     - input
     - 0 to vdd, 1 MHz
     - eight inverter pairs in parallel (NMOS 0.42 um, PMOS 1.15 um, L = 0.15 um). Path A tracks
       while clk is high.
   * - ibias
     - input
     - the gate of eight diode-connected NMOS units (W = 1 um, L = 2 um)
     - 10 uA sunk, from a source referred to vdd
   * - vcmref
     - input
     - 0.9 V
     - the CMFB refresh capacitors (99 fF units) through their switches, no DC current. Driven from
       200 ohm in the testbenches.
   * - pd
     - input
     - 0 to vdd, high is off
     - the pdb inverter and the bias network's two pull-downs, about 2.3 um of gate. Must be high
       while vdd ramps and for 3 us once vdd is in range, or the output park is not held (see
       Power-down and power-up)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 1 MHz, 0 to vdd, 1 ns edges
   * - Clock duty cycle
     - 50 % within 0.017 % (high time 500 ns within 172 ps), 0.007 % at the sf crossing
   * - vcmref
     - 0.9 V
   * - ibias
     - 10 uA
   * - Input
     - 1.0 Vpp differential at 0.9 V common mode, from 200 ohm a side
   * - Load
     - 1 pF a side

Path A samples on the falling clock edge and path B on the rising one, so a duty-cycle error of the
incoming clock lengthens one half period at the expense of the other and adds directly to the path
skew. The phases bench runs the clock at 49.9 % and 50.1 % and reads 1000 ps of skew per 0.1 % at
every corner (skew_per_duty_ps, phase generator schematic with wire loads, last CI run), so nothing in
the phase generator corrects it. The tolerance
follows from the spur row. A skew dt puts a tone at fs/2 - fin of 20 log10(pi fin dt) below the
signal, so -62 dBc at fin = 906.25 kHz allows 279 ps in all. The phase generator itself uses up to
40.3 ps of that at the four corners (ss_hot, phases bench of the last CI run) and 138.2 ps at the sf
crossing (Corner crossings), and mismatch up to 66.4 ps between the paths' whole sampling instants
in the worst of the spur bench's 30 samples at tt (extracted pass of the last CI run). What is
left, 172 ps at the corners and 74 ps at the sf crossing, is the clock's share: 0.017 % and 0.007 %
of duty cycle. A clock divided by two
from twice its rate has both edges on the same edge of its source, so its duty error is only the
difference between the divider's rising and falling output delays.

Unless a row holds at tt only, it is judged at four corners. They are tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C), ss_hot (ss, 1.62 V, 85 C) and ff_hot (ff, 1.98 V, 85 C), with resistors and
capacitors high at ss and low at ff.
The crossings that the supply and temperature ranges also allow were run outside CI with
``make crossings`` and are recorded in Corner crossings.

Timing
------

The phase generator turns clk into two non-overlapping main phases (p1, p2), an early phase ahead
of each (p1e, p2e) and the complements of all four, which drive the PMOS halves of the switches.

.. list-table::
   :header-rows: 1
   :widths: 10 24 22 22 22

   * - Phase
     - High
     - Path A
     - Path B
     - CMFB
   * - p1
     - while clk is high, less the non-overlap gap
     - tracks, top plates on inp and inn
     - holds, top plates on outp and outn
     - pair A charges to vcmref and vbcm, pair B lies across the outputs and vcmfb
   * - p1e
     - rises after p2 falls, falls before p1 falls
     - bottom plates on vbot. The falling edge is path A's sampling instant.
     - summing-node switches closed (on p1eb)
     -
   * - p2
     - while clk is low, less the non-overlap gap
     - holds
     - tracks
     - pair B charges, pair A lies across the outputs and vcmfb
   * - p2e
     - rises after p1 falls, falls before p2 falls
     - summing-node switches closed (on p2eb)
     - bottom plates on vbot. The falling edge is path B's sampling instant.
     -

At a falling clock edge the sequence is as follows, and at a rising edge it is the same with the
paths exchanged.

1. p1e falls. Path A's bottom plates leave vbot, which is its sampling instant, and path B's
   switches to the summing nodes open.
2. p1 falls 1.21 to 2.48 ns later (lead_ns and lead_max_ns). Path A's input switches open and
   path B's top plates leave the outputs.
3. p2e rises at least 0.87 ns after p1 falls (early_margin_ns at ff_hot). Path B's bottom plates
   go to vbot and path A's bottom plates join the summing nodes.
4. p2 rises 2.31 to 4.88 ns after p1 fell (gap_ns and gap_max_ns). Path A's top plates drive the
   outputs and path B starts to track.

These figures are from the schematic of the phase generator with estimated wire loads, loaded as at
the top level, in the last CI run. The two sampling instants are 5.2 ps from T/2 at tt but 40.3 ps
at ss_hot, which misses the 20 ps row (see Known limits).

The SAR sees path B's sample on outp and outn while clk is high and path A's while it is low. A
held sample is within 0.5 mV of its final value 400 ns after its hold phase rises (settle_mv, at
most 0.141 mV in the extracted pass) and stays until its hold phase falls. Every figure of the gain,
function and offset rows takes the held value 1 ns before the hold phase falls. The hold phase falls
one generator delay after the clock edge that ends the half period and rises one delay plus the gap
after the edge that starts it, so the settled window is about the last 95 ns before each clock edge,
shifted by that delay. No row measures the clock-to-phase delay. The summing-node switch opens one
lead time before the hold phase ends, and the output then runs open loop. At tt it moves by about
42 uV after a full-scale step (schematic), which the settle figure includes.

The testbenches load each output with 1 pF for the whole period. A SAR that connects its capacitor
array for only part of the hold phase was not simulated.

Power-down and power-up
-----------------------

pd high turns crest-hold off. The phase generator holds p1, p2, p1e and p2e low and their
complements high, so every switch of both samplers and of the CMFB is open. The bias network pulls
vbn and vbnc to vss and vbp and vbpc to vdd, which turns off every current source, and the output
park closes a transmission gate from each output to vcmref (8 um of lvt NMOS and 3.3 um of PMOS a
side), so the SAR sees a defined level. The clock may keep running, and the 10 uA reference may be
switched off with pd as a system's reference would be. The IP then draws 0.090 uA at tt and at
most 3.24 uA at the corners (pd_current_tt_ua and pd_current_ua, powerdown bench, extracted pass),
almost all of it in the phase generator, whose clock input inverter pd does not cut (0.089 uA in
the phases bench's power-down run at tt on commit c13510f, a run that the phases bench no longer
makes). No phase line
rises more than 0.14 mV above vss meanwhile (pd_phase_mv).

The system must hold pd high while vdd ramps and then for 3 us with vdd within its range, as a
power-on reset does. Below about 0.75 V of supply no device is above threshold, and the phase
generator's lead chain needs pd at its main NAND to keep both phases low through the ramp. The
3 us give the release delay's capacitor time to charge (see Bias, release delay). The wake bench
follows that sequence: a 100 ns ramp from 0 V with pd high, pd low 3 us after the ramp, and the
reference switched on as pd falls. Holds shorter than 3 us were simulated only at zero, in the
startup bench.

When pd falls, the bias restarts from the reference and the phases resume at the next clock edge.
vbot and vbcm have no pull-downs. They discharge in power-down and must recharge from the replica
while every track phase draws the bottom plates' charge from vbot, which at ss_cold took about 4 us
with the half-scale replica of the time (a copy of the wake deck with the bias nets saved, extracted
core). The output park therefore stays closed, with the phases running, until a delay taken from
the bias runs out (see Bias, release delay): 12.8 to 15.0 us after pd falls, 13.1 us at ss_cold (park_release_us, wake bench, extracted
pass of the CI run), so that the CMFB capacitors settle on the restored vbcm before the loop takes over. The held samples are ready within 20 clock periods of pd
falling. At the ends of the phases 20 and 21 cycles after pd falls the output common mode is within
3.87 mV of vcmref, and from then on the held samples of a full-scale sine are within
1.05 mV of the input (wake_cm_error_mv and wake_error_mv, every corner, both passes of the CI run).

Releasing pd at the end of the supply ramp, as the startup bench does, fails. The park was already
open when pd fell at ss_cold and ss_hot and opened 5.4 us after pd fell at tt, so the outputs were
not parked while vbot and vbcm came back, and boot_overstress_mv read 202.0 mV at ss_cold and
167.0 mV at ss_hot against its 100 mV (68.9 mV at tt). The output common mode 20 cycles later is
still met (cm_error_mv, startup bench, every corner of the CI run), and the held samples from then on
were within 1.05 mV of the input. These figures come from copies of the startup deck on commit
355be5e, extracted core, at ss_cold, ss_hot and tt, one with the park and the release node saved
and one with the wake deck's saved nodes, whose record the wake bench's script read. ff_hot was
not run.

A pd edge that is not synchronised to the clock can cut a phase short. The design review found that
no bootstrap node leaves the rails when that happens, by reading and calculation. The wake bench now
raises pd again at 31.25 us, in the middle of a p1 phase, after the samples its rows read. The
bootstrap rows, which cover the whole run, read the same figures as without that edge, and the
park closes again 12 to 61 ns after pd rises, so the release delay's precharge overrides its
feedback (park_close_ns, wake bench, both passes of the CI run). A pd edge in a p2 phase was not
simulated.

Electrical characteristics
--------------------------

The table is generated by scripts/datasheet.py from the figures that the last ``signoff run`` of
each configuration wrote in CI, where ``make check`` runs ``signoff/crest_hold.toml`` twice (the
extracted pass and the schematic pass) and ``signoff/core.toml`` once. In the Netlist column,
"extracted core" means that the drawn core (the OTA and its SC-CMFB) was extracted from its layout
with capacitance only, while the sampler, the phase generator and the bias network ran from their
SPICE netlists with estimated wire loads (2 fF on every net, 10 fF on the outputs and summing
nodes). "schematic" means every block ran from its netlist with those wire loads. The switches and
phases benches hold no drawn block, so both passes give them the same figures and they are printed
once. "model" means the Python behavioural model of both paths (see Behavioural model). Min and max
are over the corners at which the row runs, and typ is tt at 27 C. Mismatch rows give the worst of
30 fixed-seed samples at tt, and a dash marks a figure that the row does not have. The status is
signoff's verdict for the row, and "pending" means that the row is on the project's pending list.
A stretch row gates nothing.

.. include:: characteristics.rst

The noise row is an estimate, because ngspice has no periodic noise analysis. It adds the hold-phase
``.noise`` at the output and the sampled 2kT/Cs of the track phase in power. The summing nodes' own
kT/C, frozen when the summing-node switch opens and carried into the next sample, is about 24 uV at
85 C by a design estimate and is not in the row. Added in power it would move the extracted figure at
85 C from 192.7 to 194.2 uV.

Plots
-----

The corner plots are generated by scripts/datasheet.py with the table, from the extracted and
schematic passes of the last CI run, each against its limit (dashed).

.. image:: plots/corners_settle.png

.. image:: plots/corners_gain.png

.. image:: plots/corners_cm.png

.. image:: plots/corners_pm.png

.. image:: plots/corners_function.png

.. image:: plots/corners_noise_power.png

The output common mode after power-up read 2.2 mV at tt in the extracted pass against 0.37 mV on
the schematic before this stage. Reruns of the startup deck with groups of extracted capacitors
removed traced it to the C1 plates on the vcmfb side, which took more charge from the share phase's
complement line than from its true line. The vcmfb switch now keeps the plate on its inner strip,
which brought the rerun to 1.47 mV (see Drawn core below, and Core layout, The drawn core in the
whole circuit). The last CI run reads 3.42 mV there, against 2.53 mV on the schematic pass. At
stage 4, before the power cut and the power-up sequence with pd, it was 1.75 and 0.70 mV.

.. image:: plots/corners_model.png

.. image:: plots/corners_spur.png

The model's agreement with the transistors over the 64-point ramp at each corner, and the spur at
fs/2 - fin in each of the 30 mismatch samples at tt, both from the model bench and the spur bench of
the last CI run (see Behavioural model).

.. image:: plots/held_tt.png

Sixteen held samples of a full-scale 156.25 kHz sine after four warm-up periods from ``.ic``, at tt
with the drawn core extracted. The plot is made by scripts/held_samples.py from the sine bench of the
last CI run's extracted pass (``make sim`` makes the same plot). The largest error is 0.67 mV. It follows the input's slope and is largest near the zero crossings, as a
lag of about 1.3 ns would be.

.. image:: plots/core_layout.png
   :width: 100%

The drawn core, 94.5 um by 68.4 um, pictured by layout/plot.py from build/gds/core.gds
(``make layout-png``). Its floorplan is described in Core layout.

.. image:: plots/spectrum.png

The spectrum of 4096 held samples of a full-scale 908.7 kHz sine at tt, after an ideal 10-bit
quantiser, from the behavioural model with the parameters that the model bench fitted on the
extracted core in the last CI run (``make spectrum``, doc/spectrum.rst). It is a model figure with no
noise in it.

Behavioural model
-----------------

crest_hold/model.py models both paths in a few lines of equations. Held sample k comes from path A
for even k and path B for odd k. Each side of a path holds its input as it was one tracking time
constant before the path's sampling instant, tau(v) = (200 ohm + Ron(v) + Ron_bottom) Cs, with Ron(v)
interpolated from the switches bench at that corner and v the side's level, and the sampling instant
is k T/2 after the first plus the path's own delay from its clock edge. The held value is that input
times the closed-loop gain 1/(1 + 1/(A beta)) and the path's gain mismatch, plus the path's static
bend (second and third order) and its offset. Each hold starts from the previous held sample, slews
at the measured rate while the step is larger than its linear range, and then settles with the
loop's time constant, and what is left at the end of the hold is the settling error. The outputs sit
at vcmref plus the common-mode error. We add four terms that the specification's list lacks: a
memory term (the share of the previous held sample that the summing nodes carry, which the
memory_pct row also judges), the slew rate, because a full-scale step is slew limited for its first
85 ns or so, and the tracking lag and the static bend, which set the harmonics of a sine near fs/2.

The model bench (crest_hold/model_bench.py, a command bench of signoff/crest_hold.toml) takes every
parameter from block simulations at the same corner, through the netlists that signoff supplies, so
the extracted pass fits the model on the extracted core. It never looks at the ramp that it is
judged on. The parameters below are from the model bench of the extracted pass of the last CI run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - From
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - OTA gain A
     - the core's DC deck (core_gain.sp)
     - 4332
     - 3813
     - 3206
     - 4843
   * - Feedback factor beta
     - loop deck, a decade below unity gain
     - 0.889
     - 0.900
     - 0.902
     - 0.877
   * - Loop time constant (ns)
     - loop deck, 1/(2 pi f_unity)
     - 15.70
     - 15.39
     - 19.97
     - 15.68
   * - Slew rate (V/us)
     - gain deck, full-scale steps
     - 6.1
     - 5.4
     - 5.5
     - 6.9
   * - Path gain mismatch A, B (%)
     - gain deck, eight levels, against 1/(1 + 1/(A beta))
     - -0.047, -0.038
     - -0.042, -0.034
     - -0.005, -0.001
     - -0.026, -0.026
   * - Path offset A, B (mV)
     - gain deck
     - +0.006, +0.008
     - -0.024, -0.025
     - -0.024, -0.024
     - +0.028, +0.028
   * - Third-order bend A, B (1/V^2)
     - gain deck, fitted with gain and offset
     - +0.00080, +0.00022
     - +0.00073, +0.00021
     - -0.00141, -0.00169
     - -0.00013, -0.00007
   * - Sampling delay A, B (ns)
     - phases deck, early phase falling after its clock edge
     - 0.601, 0.595
     - 1.056, 1.028
     - 0.897, 0.937
     - 0.429, 0.435
   * - Tracking lag at mid scale, A and B (ns)
     - switches bench, (200 ohm + Ron + Ron_bottom) Cs at 0.9 V
     - 1.12, 1.12
     - 2.23, 2.23
     - 1.73, 1.73
     - 0.79, 0.79
   * - Lag change from mid to full scale, A and B (ps)
     - switches bench
     - +2.02, +2.02
     - +10.82, +10.82
     - +5.41, +5.41
     - +1.94, +1.94
   * - Memory (%)
     - gain deck, fitted with the input, x^2 and x^3
     - -0.0156
     - -0.0069
     - +0.0051
     - -0.0033
   * - Common-mode error (mV)
     - gain deck, end of each hold
     - 3.06
     - 2.29
     - 1.94
     - 3.55

The OTA's gain is read from the core's DC deck, because the loop deck's 10 Mohm DC fixtures load the
outputs and read its DC loop gain about 8 dB low (1260 against 3215 at tt at stage 3). With the loaded
figure the path gain mismatch read +0.044 %, which was the loading and not the paths.

The bench then runs the whole circuit on a continuous ramp from -0.5 V to +0.5 V differential over
32 periods, from ``.ic`` after four periods at -0.5 V, and compares its 64 held samples with the
model's. model_match_mv is the worst difference: 0.032 mV at tt, 0.036 mV at ss_cold, 0.038 mV at
ss_hot and 0.005 mV at ff_hot, against 1 mV (extracted pass of the CI run named in the README). A
straight line through the input would miss by 0.28 to 0.43 mV. With the tracking lag and the bend in it, the model
now follows the paths' common lag and the bend at ss_hot, which left up to 0.16 mV before.

The model bench also computes a full-scale sine at 29/64 of fs on the model, 64 held samples as
the nyquist bench takes them, and prints the model's SFDR beside the transistors' sfdr_db:

.. list-table::
   :header-rows: 1

   * - SFDR at 906.25 kHz (dB)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - transistors, nyquist bench (sfdr_db)
     - 90.9
     - 83.1
     - 79.2
     - 95.0
   * - model, model bench (model_sfdr_db)
     - 89.9
     - 82.5
     - 78.8
     - 95.4

Both are from the extracted pass of the CI run named in the README, and the model lies within
1.0 dB of the transistors at every corner. At tt the third harmonic sets both (-90.9 dBc on the
transistors, -89.9 dBc on the model), from the static bend that the model fits to the gain deck, whose
third-order term is four times that of stage 4 at the halved bias current. At ss_cold, ss_hot and
ff_hot the image at fs/2 - fin sets both, from the paths' skew, with the third harmonic of the bend
within 1 dB of it at ss_hot.

These are corners without mismatch, and with mismatch the SFDR at tt is lower. The nyquist bench with
30 mismatch samples at tt on the extracted core (``make nyquist-mismatch``, outside CI, run on
commit 12f525d, 3,581 CPU-seconds) read 62.9 to 85.7 dB, under 70 dB in 9 of the 30 samples. In 26
samples the tone at fs/2 sets it, from the two paths' offset difference, and in the other four the
image at fs/2 - fin (-74.6 dBc at worst). The third harmonic stays between -92.9 and -89.6 dBc. No row
judges this figure, because sfdr_db holds at the corners without mismatch. An SFDR above 70 dB under
mismatch would need the paths' offset difference trimmed or cancelled, which the circuit does not do.

Until stage 5 the transistors read a third harmonic of -77.1 dBc at ff_hot where the model gave
-86.8 dBc, and it grew steeply with frequency (-105.6 dBc at 156.25 kHz). Copies of the nyquist deck
located it. It did not move when the held value was read anywhere from 150 ns into the hold to its
end, a stiff source on vbot left it alone, and the voltage across each Cs was clean when the input
switch opened but carried it from the first 100 ns of the hold. The summing node is kicked up to vdd
at the start of a hold after a large step, and the minimum-length PMOS switches that join it to vbot
leaked charge off the holding Cs in deep subthreshold. Those switches are now 0.25 um long (see
Sampler), and the harmonic is -104.3 dBc at ff_hot (nyquist bench, extracted core, last CI run).

.. image:: plots/corners_sfdr.png

sfdr_db of the extracted and schematic passes at each corner against its 70 dB limit, and the model's
SFDR beside them (generated by scripts/datasheet.py from the last CI run).

The spur bench runs, for each of 30 mismatch samples at tt, the loop deck for the shared OTA's terms
and one 9.2 us whole-circuit deck with the nyquist bench's full-scale 906.25 kHz sine. Each path's six
held samples after three warm-up periods fit its gain, offset and whole sampling instant, the clock
edge, the phase generator's delay and the tracking lag together, beside a third harmonic, from that
sample's own circuit. The model then computes a coherent full-scale sine at 29/64 of fs. The spur
at fs/2 - fin is -74.5 dBc in the worst sample against the -62 dBc stretch row (extracted pass of
the CI run named in the README), sample 28, where the paths' whole instants are 66.4 ps apart.

The spur bench was checked against the nyquist bench with the same 30 mismatch samples (``make
nyquist-mismatch`` on the same commit, extracted core). It lies within 3 dB of the held samples'
image at 25 of the 30, and within 2.1 dB at all 21 whose image is above -90 dBc, the first five
among them (1.1, 0.8, 0.9, 1.2 and 1.1 dB); in the worst sample both read -74.6 dBc. The five that
miss 3 dB have images from -92.5 to -117.2 dBc, where six samples a path leave the fit about as far
off as the image itself (up to 15.3 dB). Before, the
bench fitted four samples a path of a 750 kHz tone without the third harmonic and read 3.9 to
27.6 dB high at the first five samples; those fits were the fault, not the circuit (design
failures, Spur bench against the held samples).

``make spectrum`` uses each corner's parameters from the last run for long records at three input
frequencies, with and without an ideal 10-bit quantiser. Its tables are in doc/spectrum.rst. With
the quantiser every corner gives 61.8 to 62.0 dB of SNDR (9.98 to 10.01 bits) at all three
frequencies. Without it the model alone gives its lowest SFDR, 78.8 dB, at ss_hot near fs/2, where
the skew's image and the static bend's third harmonic lie within 2 dB of each other, and 82.4 dB
at ss_cold near fs/2, where the skew sets the image. These are model figures with no noise in them, from the CI run of the extracted pass.

Design and sizing
-----------------

Unit current and power
~~~~~~~~~~~~~~~~~~~~~~

We built every current source from one unit of 1.25 uA, an NMOS of W = 1 um and L = 2 um or a PMOS of
W = 2 um and L = 1 um. The 10 uA at ibias flows into eight NMOS units, so each mirror unit copies
1.25 uA. The OTA draws 20 uA from vdd through its two folding sources of 10 uA. The bias network
draws 25 uA: the 10 uA reference, four legs of 1.25 uA (vbp, vbn, vbnc, vbpc) and 10 uA in the
full-scale replica of one OTA half. That is 45 uA, or 81 uW at 1.8 V, and the phase generator's
switching adds about 4 uW (4.15 uW in the phases bench at tt). The sine bench measured 84.0 uW with the clock running and
the four bootstraps in (power_budget_uw, extracted pass of the CI run), against the project's 90 uW
and the specification's 150 uW. The replica was at half scale, and the whole at 75.4 uW, until the
mismatch samples were redrawn (see Bias, replica).

Stage 4 used a unit of 2.5 uA and drew 125.9 uW. Halving the unit with the same unit counts halved
every current of the OTA and the replica and kept every ratio. Settling at half the current still
leaves the held sample within 0.5 mV after 400 ns (settle_mv), and the diodes for vbnc and vbpc were
lengthened to keep the OTA's headroom (see Bias).

Every ratioed device is a set of separate unit instances rather than one fingered device. The kit
shifts each instance's threshold at the corners by its own total width, so an nf=8 tail and an nf=2
replica of the same finger width sat at different thresholds away from tt. In our first netlists
that put the replica's CMFB gate voltage 7 mV off at ss_cold, ss_hot and ff_hot, a third of the
output common-mode limit. With unit instances it matched the OTA to 0.2 mV at all four corners.

OTA
~~~

The OTA is an NMOS-input folded cascode with PMOS folding sources and NMOS sinks. The output sits at
0.9 V and swings 0.65 to 1.15 V a side, while the input pair's gates sit at vbot near the folding
nodes.

- Input pair. Four lvt units of W = 4 um and L = 0.5 um a side, four so that they form the ABBA over
  BAAB array in the layout. At 1.25 uA a unit they run near a gm/Id of 23, about 120 uS a side, for
  a loop bandwidth near 11 MHz. The loop time constant is 15.7 ns at tt and 20.0 ns at ss_hot
  (model bench, extracted pass).
- Tail. Eight bias units, 10 uA. When a full-scale step steers the pair fully, each output slews at
  5 uA into about 1.7 pF, so a 0.5 V step takes about 170 ns, and the loop has the rest of the
  400 ns to settle, 10 time constants at ss_hot. The settled error at 400 ns is at most 0.141 mV
  (ff_hot) against 0.5 mV (extracted pass). At the 2.5 uA unit of stage 4 the slew took 85 ns and the
  error was 0.066 mV.
- Folding sources. Eight PMOS units a side, 10 uA. L = 1 um gives output resistance, and a low Vdsat
  leaves headroom at ss_cold.
- PMOS cascodes. Four units of W = 2 um and L = 0.5 um a side at 5 uA. They are wide for a low Vdsat
  and to keep the folding-node pole far above crossover. The differential phase margin is 85.4 deg at
  ss_cold (extracted pass, at least 60 deg).
- NMOS cascodes. Four units of W = 1 um and L = 0.5 um a side at 5 uA, biased by vbnc for a wide
  output swing.
- Sinks. Four bias units a side, 5 uA, and every one of them takes the CMFB gate vcmg. The SC-CMFB is
  proportional, so its static error is the folding current's mismatch over the gm of the sinks that
  it drives. With only half of the sinks on vcmg, a mismatch run at tt left 33 mV of output CM error
  in the worst of 30 samples. With all of them it was 16.7 mV in the extracted pass at stage 5
  with the half-scale replica, and 21.5 mV once the park count's removal had redrawn the samples.
  With the full-scale replica it is 8.9 mV in the extracted pass and 9.2 mV in the schematic pass,
  against 20 mV (see Bias, Replica).

The design review showed that 60 dB of gain gives about 0.12 % of gain error. The drawn core reaches
72.7 dB at tt and 70.1 dB at ss_hot (core.toml run, extracted core), and the gain error of the whole
circuit is 0.060 % at tt and 0.068 % at ss_hot (extracted pass, at most 0.3 %).

SC-CMFB
~~~~~~~

The sense pair C2 and the refresh pairs C1A and C1B are six equal MIM units of 6.9 um by 6.9 um,
99 fF each. With C1 equal to C2, each refresh takes half of the remaining error off vcmfb, and the
output common mode 20 cycles after power-up is within 3.9 mV of vcmref at every corner (extracted
pass, at most 20 mV). Pair A charges while path A tracks and lies across the outputs while path A
holds, and pair B does the opposite, so the OTA sees one refresh pair in every phase. Every unit has
its metal3 plate on the driven output side and its top plate on vbcm or vcmfb, which keeps substrate
coupling off vcmfb. Pair A is outermost, pair B inside it and the sense pair in the middle, mirrored
about the centre for a common-centroid array.

- Output and vcmref switches. Transmission gates with a single 5 um lvt NMOS finger, which conducts
  best per um, and a PMOS of four 0.55 um fingers, which have the lowest PMOS threshold. They are
  worst near 0.95 V, where the lvt half is nearly off, at 62.7 kohm at ss_cold against a 100 kohm
  budget (schematic). With 99 fF that is a time constant of about 6 ns in a phase of almost 500 ns.
- vbcm and vcmfb switches. lvt NMOS alone, two 0.42 um fingers, 37.3 kohm at ss_cold (schematic). Two
  minimum fingers let one finger serve as an exact half-size dummy on the vcmfb side, gated by the
  complement.
- Output park. A transmission gate from each output to vcmref, 8 um of lvt NMOS in two fingers on
  park and 3.3 um of PMOS in six fingers on parkb. It holds the outputs at vcmref in power-down and
  until the bias network's release delay runs out after it, while the OTA's bias comes back, and it
  sits under the sense pair in the drawn core. It does so only once pd has been high for 3 us with
  vdd in range. With pd released at the end of the supply ramp the outputs are not parked (see
  Power-down and power-up). It is off in normal operation, with its gates at the rails.

Sampler
~~~~~~~

- Sampling capacitors. One MIM of 22.4 um by 22.4 um a side, 1.02 pF at tt and 1.14 pF at high
  capacitance, above the specification's 1 pF floor. The sampled 2kT/Cs is 98.6 uV at 85 C, so the
  noise row, 192.7 uV at 85 C in the extracted pass, is mostly hold-phase noise. The plate
  that becomes the summing node in hold takes the MIM top plate. The metal3 plate, with the larger
  parasitic to the substrate, goes on the signal side, which is always driven by the input or the OTA.
- Bottom plates on vbot. The bottom plates sample onto vbot, about 0.3 V below vdd, so the summing
  nodes sit there in hold. The design review showed why. At ss_cold a transmission gate at 0.9 V has
  both halves near threshold, and a practical gate is tens of kohm, whose pole takes 20 to 45 deg from
  the loop and whose tracking lag costs 30 mV. Near vbot an NMOS half would see 0.3 V of gate drive
  and conduct nothing, so the switches on vbot and on the summing nodes are PMOS alone.
- Input switches. A bootstrapped lvt NMOS of 10 um in two 5 um fingers beside a PMOS of 2.2 um in
  four 0.55 um fingers, whose gate is on sb. The NMOS half carries the switch, 73 to 109 ohm at the
  four corners, and the PMOS half is kept so that the switch is still a transmission gate. It
  conducts only near the top of the range, so it adds to the spread of Ron, and 2.2 um keeps its
  share near 0.3 ps. See Bootstrapped tracking switch below.
- Bottom-plate switches. PMOS of 10 um in four fingers at L = 0.25 um, 1.68 kohm at ss_cold
  (switches bench, schematic). The budget is 5 kohm, and we kept this switch well inside it because
  it is in series with the input switch while tracking and the two set the tracking lag together.
  Two of its four fingers (5 um), gated by the complement, are its dummy. It is longer than minimum
  for the reason given under the hold switches to the summing nodes.
- Hold switches to the outputs. Transmission gates with the input switch's finger widths, 25 um of
  lvt NMOS and 49.5 um of PMOS, 4.49 kohm at ss_cold against 5 kohm (schematic).
- Hold switches to the summing nodes. PMOS of 6 um in two fingers at L = 0.25 um, 3.89 kohm at
  ss_cold at vbot less 50 mV, against 5 kohm (switches bench, schematic). At the start of a hold
  after a large step the summing node is kicked from vbot up to vdd. The switches that join it to
  vbot (this one on the holding path and the bottom-plate switch of the tracking path) then have
  their gates at vdd, and at minimum length they leaked charge off the holding Cs in deep
  subthreshold. The loss grows steeply with the step, so near fs/2 it gave a third harmonic of
  -77 dBc at ff_hot, where the model had -87 dBc. At L = 0.25 um it is -102.2 dBc (nyquist bench at
  ff_hot, extracted core). We first kept the width-to-length ratio (4.2 um), which read 5.3 kohm at
  ss_cold because the longer channel's threshold is higher. They take the early complement of the hold phase (heb), so they
  open before the top-plate gate. The top gate's charge, which depends on the held level, then lands
  on the floating bottom plate, which is reset to vbot in the next track phase, and never on the
  summing node that the other path inherits. When both opened on the main edge, the summing nodes kept
  6.3 mV after a 500 mV output and each sample carried -0.1 % of the previous one at tt. Now the memory
  row reads 0.0158 % at tt and 0.0068 % at ss_cold (extracted pass, at most 0.02 %). At stage 4,
  before the power cut and the longer switches on the summing nodes, it was 0.0014 % at tt.

A full-scale step lifts a summing node above vdd by up to 0.168 V at ss_cold (extracted pass). We
hold it to 0.3 V with a row, to keep the PMOS switch junctions off.

Bootstrapped tracking switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bottom plate opens first, so each top plate holds the input as it was one tracking time
constant earlier, tau(v) = (200 ohm + Ron(v) + Ron_bottom) Cs. A plain transmission gate met its
2 kohm budget at ss_cold but moved from 37 ohm at 0.65 V to 1.79 kohm at 0.925 V, so the sampling
instant moved by about 2 ns with the level, and a full-scale 906.25 kHz sine came out with a third
harmonic of -51.0 dBc at ss_cold (see the design failures). We now hold the NMOS half's gate about
one vdd above the input while tracking, so its Vgs, and with it Ron, barely moves with the level.

In hold (s low) the boosted gate is pulled to vss and the bootstrap capacitor charges to vdd between
the charge device (upper plate to vdd) and the reset device (lower plate to vss). The charge device
is an lvt NMOS with its drain on vdd, in a p-well of its own (the charge tub), and its gate is pumped
above vdd in hold from a local inverter of s through a 41 fF capacitor. With a PMOS there, its drain
junction on vdd was the only path by which the upper plate could follow the supply ramp below
threshold, and it was forward-biased by up to 0.75 V. With the NMOS, no junction of the bootstrap
has its p side on vdd, so the plates and the tub stay near vss until devices conduct. When s rises, the
enable devices turn the transfer PMOS on, which joins the upper plate to the gate, and the gate turns
on the join device, which lifts the lower plate onto the input. The gate then sits at the input plus
the capacitor's voltage, shared with the gate's own load. When s falls, the cascoded pull-down
discharges the gate, and an inverter from the cascode's source lets the reset take the lower plate
back to vss only once the gate has fallen.

The switch, the join device and the two enable NMOS sit in an isolated p-well in a deep n-well at
vdd, and that p-well is the lower plate. Its body therefore follows the input while tracking, which
removes about 95 mV of body effect from the spread of Ron, and no terminal pair of these devices
sees much more than vdd. The PMOS devices on the upper plate have their n-wells on the upper plate.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Device
     - Size
     - Reason
   * - Bootstrap capacitor
     - MIM 16 um x 16 um, 0.52 pF
     - About 14 times the 37 fF that it drives (switch gate 18 fF, cascode 5, join 4, charge device
       2, wiring and the rest 8), so the gate sits 0.93 vdd above the input at tt
   * - Switch NMOS (lvt)
     - 10 um, two 5 um fingers
     - 73 to 109 ohm at the corners, far inside 2 kohm, with a small gate to boost. 5 um lvt fingers
       avoid a model bin that fails at ff_hot
   * - PMOS half (gate on sb)
     - 2.2 um, four 0.55 um fingers
     - Conducts only near the top of the range, so it is cut until its share of the spread is
       near 0.3 ps
   * - Charge device (lvt NMOS, drain on vdd, in the charge tub)
     - 1 um
     - Refills the 6 % that the gate takes within 20 ns at ss_cold, with its gate pumped 0.6 to 0.8
       vdd above vdd
   * - Tub device (lvt NMOS, in the charge tub)
     - 0.42 um
     - Ties the tub to the upper plate in hold, so the pumped gate stays within vdd of its body
   * - Tub capacitor
     - MIM 3 um x 3 um, about 20 fF
     - Keeps the tub near vss while vdd ramps, against the drain junctions on vdd
   * - Pump capacitor and drive
     - MIM 4.5 um x 4.5 um (41 fF), pull-up 0.42 um at L = 1 um, pull-down 1 um, 20 fF load
     - The gate moves by 0.92 of the drive's swing. The slow pull-up lifts the gate only once the
       lower plate is back on vss, and the load keeps the rise of s from kicking the drive 0.16 V
       above vdd
   * - Floor device (lvt NMOS, tub on the drive)
     - 1 um
     - Holds the pumped gate a threshold below vdd while tracking and from power-up on
   * - Early reset (NMOS, gate on sb)
     - 0.42 um
     - Starts the lower plate down with sb, ahead of the reset, so the upper plate never stands at
       the input plus vdd across the transfer device
   * - Transfer device (PMOS, well on the upper plate)
     - 0.6 um
     - Narrow, so the gate charges over about 1 ns. A faster rush pulled the lower plate below vss
   * - Enable devices
     - 0.42 um (up and down), 0.6 um (start)
     - Minimum, so that the edge of s kicks the enable node little
   * - Join device (NMOS, in the p-well)
     - 2 um
     - Settles the lower plate and the p-well onto the input in well under 1 ns
   * - Reset device (NMOS)
     - 1.5 um
     - Holds the lower plate within 10 mV of vss against the gate's charge, and stays slow against
       the charge device
   * - Pull-down cascode (lvt NMOS, gate on vdd, own p-well on its source)
     - 10 um, two fingers
     - Wide and low-threshold, so its source falls slowly enough at the start of the hold that its
       drain never sits more than vdd above it
   * - Pull-down (NMOS, gate on sb)
     - 0.42 um, L = 0.3 um
     - Pulls the gate below the input within 0.5 ns of s falling; long for the same reason as the
       cascode
   * - Keeper (PMOS)
     - 0.42 um, L = 1 um
     - Holds the cascode's source at vdd while tracking, weak so that the pull-down wins at once

The boosted gate starts to fall 1.3 to 2.6 ns after the early phase falls and is below the input
1.8 to 4.3 ns before the hold phase rises, at the four corners (a transient of the phase generator and
two samplers, schematic). The p-well to deep n-well junction is not in the netlist, because the kit's
diode for it (sky130_fd_pr__model__parasitic__diode_pw2dn) stops the transient with "timestep too
small" near zero bias. It is always reverse-biased by vdd less the input, at least 0.47 V, and the
forward-bias row reads it from the lower plate's level against vdd.

The switches bench measures the switch as it works: at each of 21 levels from 0.65 to 1.15 V a hold
of 100 ns, then a track phase of 492 ns with the top plate held 1 mV below the input by a source,
whose current near the end of the track phase is the switch's alone. Two samplers (paths A and B)
give four sides, and lag_spread_ps is the worst side's Cs (Ron max - Ron min).

Phase generator
~~~~~~~~~~~~~~~

The phase generator is an input buffer, a balanced split into clk and its complement, a
cross-coupled NOR pair with delay chains, early taps, and tapered drivers for every output.

- Input buffer. Eight narrow inverter pairs in parallel, NMOS 0.42 um and PMOS 1.15 um, which puts the
  threshold at 0.9 V at tt. Path A samples on the falling edge and path B on the rising one, so a
  threshold away from vdd/2 moves the two sampling instants apart, by about 1.2 ps per mV with 1 ns
  edges at 1.62 V. Eight copies cut the threshold's mismatch.
- Split. An inverter (NMOS 0.42 um, PMOS 0.7 um) against an always-on pass gate of 0.6 um a device.
  The 0.7 um PMOS slows the inverter's rise to the pass gate's delay and was trimmed for zero skew at
  tt. The skew
  is 5.2 ps at tt (schematic).
- NOR pair. Minimum clock NMOS for a light load at the sampling edge, and 1 um series PMOS.
- Lead. The main phases follow the early taps through two inverters of L = 1.25 um, which give most
  of the lead. Long channels need no bias and draw almost no crossover current. The lead is 1.55 ns
  at tt and 1.21 to 2.48 ns over the corners, against 1 to 3 ns (schematic).
- Early rise. Each early phase rises about 2 ns ahead of its main phase, but only after the other
  main phase has fallen. A rise before that fall would tie the holding path's bottom plates to vbot
  while its top plates still drive the output. The smallest delay is 0.87 ns at ff_hot against 0.5 ns
  (schematic).
- Drivers. Three inverters a line, tapered about 3x a stage, with output stages of 6 um NMOS and
  15 um PMOS on p1 and p2 and 10 um and 25 um on p1b and p2b. The samplers and the CMFB put about
  200 um of lvt NMOS gate on p1 and p2 and about 360 um of PMOS gate on p1b and p2b, and the
  drivers give about 0.4 ns edges there. Our first drivers were sized for 40 um of gate, and their slow
  edges left a gain error of 0.39 % at tt, which the present drivers brought down to 0.14 % before the
  summing-node fix above.
- Gap. Each NOR takes its feedback from the other phase's loaded output, so a phase rises only after
  the other has fallen at its switch gates. The feedback inverter is 1 um long, which sets the gap
  less the lead to about 1.5 ns at tt. The gap is 3.11 ns at tt and 2.31 to 4.88 ns over the corners,
  against 2 to 6 ns (schematic). A planted fault that shortens this inverter to minimum length is
  caught by gap_ns.
- Power-down. pd enters at two places. The feedback NANDs hold both feedback lines high, so both
  NORs stay low whatever the clock does, and the stage after each lead chain is a NAND with pdb, so
  the main phases stay low behind the slow chain. pd at the NOR nodes themselves loaded the two
  sampling edges unequally. With the feedback NANDs alone, the lead chain came out of the supply ramp
  in the wrong state and both main phases rose together for 11 ns near 0.93 V of supply. pdb comes
  from one minimum inverter and also drives the bias network's pull-ups and the release delay's
  precharge.
- Park drivers. Two minimum inverters from the bias network's ready line drive park and parkb. An
  eight-stage count of clock periods did this job before, with 160 transistors that cost a third of
  every whole-circuit simulation (see Bias, release delay).

The skew between the two sampling instants is matched only at tt. It reaches 26.2 ps at ss_cold and
40.3 ps at ss_hot against 20 ps, and up to 138 ps at the sf crossing, because the input buffer's
threshold moves with process, supply and temperature and the split and the NOR pull-downs pass the
two edges through unlike devices. Read stage by stage at sf_cold (plain schematic on a copy, run
with ngspice directly), the input buffer alone makes 170 ps of it (it trips about 140 mV below vdd/2 on a clock edge of 1.6 V/ns), and the rest of the
chain -24 ps. A differential receiver with identical legs would need a 25 uA tail for 20 ps, which
the power limit does not allow. We tried three servos that sample a slowed copy of the clock at each
path's sampling instant and trim the input buffer's threshold (doc/attempts/skew_ps-1 to 3). One path
catches the slowed clock on a falling slope and the other on a rising slope, at different levels, so
the sampling switches' lag and charge differ between the two. With the loop opened at tt that
offset alone was about 160 ps. None was kept, and the generator is the one described above. The
comparison of averages that a duty-cycle servo makes fares worse at 1 MHz, because 20 ps moves the
averages of a clock and its complement by only 72 uV, so each millivolt of amplifier offset becomes
about 280 ps.

Bias
~~~~

- Reference. The 10 uA at ibias flows into eight NMOS units in parallel, which sets the 1.25 uA
  unit. Every mirror keeps its unit count, so halving the unit halved the OTA's and the replica's
  currents and left the ratios that set the CM mismatch alone.
- Legs. vbp and vbn come from one leg of 1.25 uA each. The vbn leg is kept apart from the reference,
  so ibias and vbn are separate nets. vbnc comes from a long, narrow diode (W = 0.42 um, L = 6 um) for
  wide-swing NMOS cascodes, and vbpc from a PMOS diode of W = 0.5 um and L = 3 um, sized so that the
  folding nodes sit about 0.3 V below vdd. At the halved current the diodes of the earlier lengths (4
  and 2 um) left the OTA's sinks only 0.039 V above Vdsat at ss_cold. The new lengths give 0.099 V
  there, and vbot stays at 1.38 V at ss_cold, where the switches on it were sized.
- Power-down pulls. NMOS of 0.42 um at L = 1 um take vbn and vbnc to vss on pd, and PMOS of the same
  size take vbp and vbpc to vdd on pdb. They leak about 3 pA onto a line at ff_hot. vbot and vbcm have
  no pull and rest on their capacitors.
- Replica. vbcm and vbot come from a full-scale replica of one OTA half, built from the OTA's own
  units: eight PMOS sources, four input devices on a tail of four units, four PMOS and four NMOS
  cascodes and four sinks. Its folding node is vbot, so the summing nodes track the real folding
  nodes. Its sinks are diode-connected through its cascode, so vbcm is the gate voltage at which the
  OTA's sinks balance their leg and only random mismatch is left as CM error. At half scale the
  replica's own mismatch made about four fifths of the spread of vcmfb less vbcm. At the 2.5 uA unit
  of stage 3 a larger replica cost too much power, so we put every sink on vcmg instead. After the
  park count's removal redrew the mismatch samples, the half-scale replica's worst of 30 at tt came to
  21.5 mV (sigma 4.7 mV) against the 20 mV row. At the 1.25 uA unit the full-scale replica costs
  5 uA (9 uW), and the worst of 30 fell to 8.9 mV (sigma 2.6 mV, loop bench at tt, drawn core).
- Release delay. The output park must stay closed after pd falls until vbot and vbcm are back
  (finding 24 of the design review; at ss_cold they were back about 4 us after pd fell). In
  power-down a minimum PMOS on pdb precharges a 1.25 pF MIM (25 um by 25 um) to vdd. When pd falls, an
  NMOS of W = 0.5 um and L = 14 um on vbn, a 28th of a unit's W/L, discharges it,
  and a detector of L = 1 um raises ready, which opens the park. An NMOS of L = 2 um on ready pulls
  the capacitor to vss as soon as ready starts to rise, so the detector switches once and cleanly, and
  is weak enough that the precharge overrides it when pd rises. The delay starts only when vbn is
  back, and it scales with the current that recharges vbot. It released the park 12.80 us (ff_hot) to 14.99 us (ss_hot) after pd fell, 13.14 us at ss_cold
  (park_release_us, wake bench, extracted pass of the CI run). These delays hold once pd has been
  high for 3 us with vdd in range, as in the wake bench. At the end of a 100 ns supply ramp the
  capacitor held only 0.34 V at ss_cold, 0.59 V at ss_hot and 1.14 V at tt, so a pd released there
  left the park open or opened it early (see Power-down and power-up for the run). With pd low the
  sink holds the capacitor at vss, so the delay has a DC state, which the frozen small-signal decks
  rely on.
- Decoupling. vbot takes the bottom plates' charge at every sampling edge, so it has a MIM of 42.4 um
  by 42.4 um, and vbcm one of 15 um by 15 um. vbot's capacitor was 30 um by 30 um with the half-scale
  replica and doubled with it, so that vbot still returns after power-down no faster than the
  summing nodes can follow; at the ff_cold_1v62 crossing a vbot twice as fast kicked a holding
  path's top plates to 1.86 V (design failures).

The bias network has no self-biased loop. It follows the external 10 uA from power-up, and the
startup bench shows the output common mode settled 20 cycles after the supply ramp.

Drawn core
~~~~~~~~~~

The core (the OTA, its SC-CMFB and the output park) is drawn by layout/core.py and is 94.5 um by
68.4 um (6460 um²). The park's two transmission gates sit under the sense pair, in the middle of the
CMFB bands, with their own park and parkb gate tracks.
The input pair is a common-centroid array of two rows, ABBA over BAAB, with a dummy at each end. In
the other bands the p and n units alternate and the right half mirrors the left with p and n
exchanged. The six MIM units stand in one row in the CMFB's common-centroid order, each refresh pair's
switches under its own capacitor.

The summing-node strap is the innermost of each side channel. Any capacitance from a summing node to
the output that it faces through Cs lies in parallel with Cs in hold and is never reset. The first
drawing, with the output strap innermost, had 0.32 fF there and a memory term of 0.035 % at tt. Now
it is 2 aF and the memory term 0.0033 % at tt (gain bench, extracted core). The matched nets are
within 3 fF of each other (outp 58.2 fF and outn 58.5 fF, foldp 38.1 fF and foldn 40.9 fF, in the
core.toml run).

The vcmfb switch of each refresh pair keeps the C1 plate on its inner strip and vcmfb on its outer
strips, away from the poly of the half-size dummy beside it, which is gated by the share phase's
complement. With the plate outside, the plates took up to 0.12 fF more from that complement than from
the true line, and the output CM after power-up read 2.2 mV at tt against 0.37 mV on the schematic.

The core is clean in Magic's full DRC rules and in the kit's KLayout deck, matches its schematic in
netgen (94 devices and 20 ports), and extracts to 611.8 fF of wiring (capacitance only). The CMFB's
fingered devices extract as separate narrow instances, which the kit shifts at the corners by their
own width, so their on-resistance at ss and ff may differ from the schematic's. The switch rows above
come from the schematic CMFB.

Known limits
------------

The open items of the project's pending list, as they stand:

- ``skew_ps`` is missed. It is 40.3 ps at ss_hot and 26.2 ps at ss_cold against
  20 ps, 5.2 ps at tt, and up to 138.2 ps at the sf crossing. The two paths sample on
  opposite clock edges, and the input inverter's threshold away from vdd/2 and the unlike devices on
  the rising and falling paths of the split and the NOR pull-downs turn into skew. Three servo
  attempts did not remove it (see Phase generator). The spur row is met nevertheless, and the clock
  duty-cycle tolerance above is what it leaves.
- ``boot_forward_mv`` is missed at ss_cold only, with 429.5 mV against 300 mV, and
  stands out of reach with its records (doc/attempts/boot_forward_mv-5 to 7). The worst junction
  there is the bootstraps' lower plate over the deep n-well at t = 0 of the wake bench, while vdd is
  still 0 V and the inputs already sit at 0.9 V. Nothing conducts at that point, so the simulator's
  junction conductances (1 pS each) set the plate, because the kit's saturation currents at -40 C are
  near 1e-20 A. With real junction leakage the forward-biased well junction would carry the reverse
  leakage of the others at a few tens of millivolts, an estimate that was not simulated. From the end
  of t = 0 on no junction exceeds 300 mV at ss_cold, and at the other three corners the row is met
  through the ramp (243.9, 226.7 and 190.7 mV at tt, ss_hot and ff_hot, extracted pass).

Also not run or not covered:

- The clock-to-phase delay of the phase generator is not measured by any row.
- The summing nodes' own kT/C is a design estimate (about 24 uV at 85 C) and is not simulated.
- The extracted pass reads more output CM error after power-up than the schematic (3.42 against
  2.53 mV at tt), from the capacitor straps' crossings of the complement clock tracks in the PMOS
  switch band.
- Antenna and density rules are not run on the core, no LEF is written, and the core's gain row is
  not run with mismatch.
- Overload is not built. An input beyond full scale, each side near a rail, overstressed the
  bootstrap of stage 4 and cost the first held sample after it (crest-hold plan review, Review of
  stage 4, finding 22). No bench of this project runs it yet.
- The gain, startup, sine, offset, noise, model and spur benches were not run at the corner
  crossings. The nyquist bench was, and misses sfdr_db at sf_cold (68.1 dB, the image from the 138.2 ps of skew there) (Corner crossings).
- The p-well to deep n-well junction of the bootstraps is not in the netlist, because the kit's diode
  for it stops the transient, and the sampler is not drawn yet, so its deep n-well is not extracted.
- An unsynchronised pd edge is simulated only in a p1 phase (wake bench), not in a p2 phase.
- The model has no noise, so its spectra show only mismatch, settling, memory, the tracking lag and
  the static bend.
