# crest-hold

crest-hold is a double-sampled, flip-around differential sample-and-hold for the 10-bit SAR ADC of a
low-power SKY130 receiver. Two sampling paths share one fully differential folded-cascode OTA. While
path A tracks the input, path B's capacitors are flipped around the OTA and hold its last sample, and
on the next clock phase the roles swap. The OTA is busy in both phases and a held sample is ready at
the end of every half period, so a 1 MHz clock gives 2 MS/s. Output common mode is set by a
switched-capacitor CMFB with one pair of refresh capacitors per path, so the OTA sees the same load
in both phases.

```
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
```

The bottom plates sample onto vbot, a replica of the OTA's folding node about 0.3 V below vdd, so the
summing nodes sit there in hold and their switches are PMOS. Each path's summing-node switch opens
on the early edge, before its top-plate gate, so no level-dependent charge is left on the summing
node that the other path inherits. Signal switches are transmission gates with lvt NMOS halves. The
tracking switch's NMOS half is bootstrapped: while tracking, its gate sits about one vdd above the
input on a capacitor charged in the hold, and its body, an isolated p-well in a deep n-well, follows
the input, so its Ron and the tracking lag barely move with the level.
vbcm, the CMFB reference, comes from a full-scale replica of one OTA half with its sinks
diode-connected, so only random mismatch is left in the output common mode. Every sink of the OTA
takes the CMFB gate, so that mismatch meets the gm of all the sinks.

## Results

The tables below come from the two runs of the same configuration that `make check` makes, in one
`.ci/run` on a clean clone of commit 12f525d. After it only documents, one comment, the phases deck's
save list and the pending list changed, and the final run on 3c6daec (doc/ci_time.rst) gave the same
value in every row. The datasheet's generated files and the plots come from the 12f525d run:

- extracted: `signoff run signoff/crest_hold.toml`, with the drawn core extracted (capacitance
  only) and the other blocks as schematics with estimated wire loads;
- schematic: `signoff run signoff/crest_hold.toml -D pass=schematic -D core_layout= -D core_parasitics=
  -D core_schematic=build/wired/core.spice --only spec`, every block as a schematic with estimated
  wire loads. It judges every row and leaves the planted faults and the lock to the extracted pass.

The extracted pass ended in SIGNOFF OPEN and the schematic pass, which runs the rows alone, in
SIGNOFF PARTIAL. In both every row is met but skew_ps and boot_forward_mv, which are on the pending
list. Note that signoff's own tables (spec/table.md and spec/values.csv) label the rows of
the extracted pass "schematic" too, because the sampler, phases and bias are not drawn yet. Its run
notes name those three as simulated from their SPICE netlists, so the core is the extracted one.
"Worst" is over the four corners tt, ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 85 C) and
ff_hot (ff, 1.98 V, 85 C), except where the row holds at tt only, and over 30 mismatch samples where
it says so.

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst | Status |
|---|---|---|---|---|---|---|
| settle_mv, 400 ns after a full-scale step | at most 0.5 mV | 0.140 | 0.140 (tt) | 0.128 | 0.140 (ff_hot) | met |
| gain_error_pct | at most 0.3 % | 0.062 | 0.066 (ss_hot) | 0.060 | 0.067 (ss_hot) | met |
| cm_error_mv, 20 cycles after power-up | at most 20 mV | 2.53 | 2.62 (ff_hot) | 3.42 | 3.89 (ff_hot) | met |
| pm_deg, differential loop in hold | at least 60 deg | 87.3 | 86.2 (ss_cold) | 86.0 | 85.4 (ss_cold) | met |
| cm_pm_deg, CM loop in hold | at least 60 deg | 89.3 | 88.2 (ss_cold) | 89.9 | 88.4 (ss_cold) | met |
| noise_uvrms, .noise estimate plus 2kT/Cs | at most 250 uV | 175.5 (27 C) | 194.5 (85 C) | 173.8 (27 C) | 192.7 (85 C) | met |
| path_offset_mv, 30 mismatch samples at tt | at most 2 mV |  | 0.49 |  | 0.50 | met |
| power_uw at 1.8 V, 27 C | at most 150 uW | 83.6 |  | 84.0 |  | met |
| function_tt, held sample error, full-scale sine | at most 5 mV | 0.68 |  | 0.67 |  | met |
| function, at every corner | at most 5 mV | 0.68 | 1.03 (ss_hot) | 0.67 | 1.05 (ss_hot) | met |
| model_match_mv, model against the transistors on a 64-point ramp | at most 1 mV | 0.031 | 0.037 (ss_cold) | 0.032 | 0.038 (ss_hot) | met |
| spur_dbc (stretch), from the model, 30 mismatch samples at tt | at most -62 dBc |  | -74.8 |  | -74.5 | met |

The noise row is the specification's estimate: hold-phase `.noise` at the output plus the sampled
2kT/Cs of the track phase, with each Cs read from its simulated capacitor (1.017 pF at tt). Not in
the row: the summing nodes' own kT/C, frozen when heb opens and carried into the next sample, about
24 uV differential at 85 C by a design estimate (not simulated).

The power cut of this stage halved the bias unit from 2.5 to 1.25 uA with every unit count kept, so
power_uw fell from 125.9 to 75.4 uW. The replica then went from half to full scale, 5 uA more, when
its mismatch broke loop_dc_cm_mismatch_mv (datasheet, Bias), and the whole draws 84.0 uW at tt (extracted pass).
The OTA settles more slowly at half the current, and settle_mv rose from 0.066 to 0.141 mV at worst, still well inside 0.5 mV.

The project's own rows, from the same runs:

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst | Status |
|---|---|---|---|---|---|---|
| memory_pct, share of the previous held sample | at most 0.02 % | 0.0162 | 0.0162 (tt) | 0.0158 | 0.0158 (tt) | met |
| sum_overshoot_v, summing node above vdd | at most 0.3 V | 0.088 | 0.168 (ss_cold) | 0.088 | 0.167 (ss_cold) | met |
| loop_dc_cm_mismatch_mv, 30 mismatch samples at tt | at most 20 mV |  | 9.2 |  | 8.9 | met |
| sfdr_db, 64 held samples of a full-scale 906.25 kHz sine | at least 70 dB | 90.5 | 79.2 (ss_hot) | 90.9 | 79.2 (ss_hot) | met |
| power_budget_uw, sine bench at 1.8 V, 27 C | at most 90 uW | 83.6 |  | 84.0 |  | met |
| pd_current_tt_ua, pd high, clock running, reference off | at most 1 uA | 0.088 |  | 0.090 |  | met |
| pd_current_ua, the same at every corner | at most 5 uA | 0.088 | 3.239 (ff_hot) | 0.090 | 3.239 (ff_hot) | met |
| pd_phase_mv, p1, p2, p1e, p2e with pd high | at most 50 mV | 0.005 | 0.136 (ff_hot) | 0.005 | 0.136 (ff_hot) | met |
| wake_cm_error_mv, 20 and 21 cycles after pd falls | at most 20 mV | 2.51 | 2.61 (ff_hot) | 3.40 | 3.87 (ff_hot) | met |
| wake_error_mv, held samples from then on | at most 5 mV | 0.68 | 1.03 (ss_hot) | 0.68 | 1.05 (ss_hot) | met |
| boot_overstress_mv, bootstrap terminal pairs above vdd, wake bench from power-up | at most 100 mV | 72.6 | 89.6 (ff_hot) | 68.9 | 89.5 (ff_hot) | met |
| boot_forward_mv, bootstrap junctions, wake bench from power-up | at most 300 mV | 242.8 | 429.5 (ss_cold) | 243.9 | 429.5 (ss_cold) | missed at ss_cold (t = 0), out of reach |
| ron_input_kohm, tracking switch over 0.65 to 1.15 V, bootstrap clocked | at most 2 kohm | 0.081 | 0.119 (ss_hot) | 0.081 | 0.119 (ss_hot) | met |
| lag_spread_ps, Cs (Ron max - Ron min) of the tracking switch | at most 50 ps | 5.48 | 22.22 (ss_cold) | 5.48 | 22.22 (ss_cold) | met |
| ron_hold_top_kohm, hold switch to output | at most 5 kohm | 0.21 | 4.49 (ss_cold) | 0.21 | 4.49 (ss_cold) | met |
| ron_hold_bottom_kohm, hold switch to summing node | at most 5 kohm | 1.54 | 3.89 (ss_cold) | 1.54 | 3.89 (ss_cold) | met |
| ron_bottom_kohm, bottom-plate switch to vbot | at most 5 kohm | 0.83 | 1.68 (ss_cold) | 0.83 | 1.68 (ss_cold) | met |
| ron_cmfb_out_kohm, CMFB output side and vcmref | at most 100 kohm | 3.8 | 62.7 (ss_cold) | 3.8 | 62.7 (ss_cold) | met |
| ron_cmfb_gate_kohm, CMFB vbcm and vcmfb side | at most 100 kohm | 3.2 | 37.3 (ss_cold) | 3.2 | 37.3 (ss_cold) | met |
| switch_phases_mv, plates at their ports in the real phase sequence | at most 5 mV | 5.12e-06 | 5.98e-05 (ss_cold) | 5.12e-06 | 5.98e-05 (ss_cold) | met |
| gap_ns, non-overlap of p1 and p2 | at least 2 ns | 3.11 | 2.31 (ff_hot) | 3.11 | 2.31 (ff_hot) | met |
| gap_max_ns | at most 6 ns | 3.11 | 4.88 (ss_hot) | 3.11 | 4.88 (ss_hot) | met |
| lead_ns, early phase ahead of its main phase | at least 1 ns | 1.55 | 1.21 (ff_hot) | 1.55 | 1.21 (ff_hot) | met |
| lead_max_ns | at most 3 ns | 1.55 | 2.48 (ss_hot) | 1.55 | 2.48 (ss_hot) | met |
| early_margin_ns, main phase falling to the other early phase rising | at least 0.5 ns | 1.20 | 0.87 (ff_hot) | 1.20 | 0.87 (ff_hot) | met |
| skew_ps, sampling instants from T/2 | at most 20 ps | 5.2 | 40.3 (ss_hot) | 5.2 | 40.3 (ss_hot) | missed at ss, pending after three attempts |
| loop_dc_cm_mv, frozen decks at the switched operating point | at most 20 mV | 0.000518 | 0.0193 (ss_hot) | 0.028 | 0.0699 (ss_hot) | met |
| loop_dc_sum_mv | at most 20 mV | 0.0177 | 0.094 (ss_hot) | 0.0463 | 0.145 (ss_hot) | met |
| cmloop_dc_cm_mv | at most 20 mV | 0.000518 | 0.0193 (ss_hot) | 0.028 | 0.0699 (ss_hot) | met |
| cmloop_dc_sum_mv | at most 20 mV | 0.0177 | 0.094 (ss_hot) | 0.0463 | 0.145 (ss_hot) | met |
| noise_dc_cm_mv | at most 20 mV | 0.000518 | 0.0193 (ss_hot) | 0.028 | 0.0699 (ss_hot) | met |

The switches and phases benches simulate the sampler, the CMFB's schematic and the phase generator
alone, so both runs give them the same figures. The rows with the least margin are
ron_hold_top_kohm (4.49 of 5 kohm at ss_cold) and memory_pct (0.0163 % of 0.02 % at tt on the
schematic). loop_dc_cm_mismatch_mv, at 21.5 mV with the half-scale replica once the park count's
removal had redrawn the mismatch samples, is 8.9 mV with the full-scale one. memory_pct at tt is ten times its
stage-4 figure, after the power cut and the longer switches on the summing nodes; which of the two
moved it was not run down.

### Power-down

pd high holds every phase low, pulls the bias lines off and parks the outputs at vcmref. With the
clock running and the 10 uA reference off, the IP draws 0.090 uA at tt and at most 3.24 uA
at ff_hot (powerdown bench, both passes), almost all of it in the phase generator, whose clock input pd does not cut. The system
must hold pd high while vdd ramps and then for 3 us with vdd in range. When pd falls, the phases resume at once, but the output park
stays closed until vbot and vbcm are back and the CMFB capacitors have settled on them, which took
about 4 us at ss_cold (a copy of the wake deck with the bias nets saved, extracted core). A delay
taken from the bias, a capacitor discharged from a vbn-mirrored sink, opens it 12.8 to 15.0 us after pd falls (13.1 us at ss_cold)
(park_release_us, wake bench, extracted pass of the CI run above). An eight-stage count of clock periods did this before, with 160
transistors that cost a third of every whole-circuit run. The wake bench starts at power-up with pd high
for 3 us after the ramp and reads the output common mode 20 and 21 cycles after pd falls (at most
3.87 mV from vcmref) and the held samples of a full-scale sine from then on (at most
1.05 mV of error). With pd released at the end of the ramp instead, the release delay's capacitor
is not charged. The park was then already open at ss_cold and ss_hot and opened early at tt, so the
outputs were not parked, and boot_overstress_mv went over its limit at ss_cold and ss_hot. The
datasheet gives the sequence and those runs in full.

### Linearity near fs/2

The SFDR of the held samples near fs/2 at each corner, from the nyquist bench on the transistors and
from the model bench's model of the extracted pass, in the same runs:

| SFDR at 906.25 kHz (dB) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| transistors, extracted core (sfdr_db) | 90.9 | 83.1 | 79.2 | 95.0 |
| transistors, schematic (sfdr_db) | 90.5 | 82.4 | 79.2 | 94.5 |
| model, fitted on the extracted pass (model_sfdr_db) | 89.9 | 82.5 | 78.8 | 95.4 |

The model lies within 1.0 dB of the transistors at every corner. The third harmonic of the static
bend sets both at tt, and the image at fs/2 - fin from the paths' skew sets both at the other three
corners. Until this stage a third harmonic of -77.1 dBc at ff_hot grew steeply with frequency and
was in no term of the model. Copies of the nyquist deck located it in the PMOS switches that join a
summing node to vbot: at the start of a hold after a large step the summing node is kicked up to
vdd, and at minimum length those switches leaked charge off the holding Cs in deep subthreshold.
At L = 0.25 um it is -102.3 dBc at ff_hot (nyquist bench, extracted pass; design failures).

With mismatch the SFDR at tt is lower. `make nyquist-mismatch` (30 samples at tt, extracted core,
outside CI, commit 12f525d) read 62.9 to 85.7 dB, under 70 dB in 9 samples, set in 26 of them by the
tone at fs/2 from the two paths' offset difference. No row judges it, and the datasheet states it
beside sfdr_db. The spur bench, which lets the model compute the image from each sample's fitted
path gains, offsets and whole sampling instants, now fits six held samples a path at the nyquist
tone beside a third harmonic, and lies within 3 dB of the held samples' image at 25 of the 30
samples and within 2.1 dB at every sample whose image is above -90 dBc (datasheet, Behavioural
model).

![SFDR against corner](doc/plots/corners_sfdr.png)

### Drawn core

The drawn core is judged by `signoff run signoff/core.toml`, which ended in SIGNOFF PASS: no error
in Magic's full DRC rules or the kit's KLayout deck, a netgen LVS match of 94 devices and 20 ports,
capacitance-only extraction (611.8 fF of wiring), and the core's differential DC gain (core_gain_db,
at least 60 dB) of 72.7 dB at tt and 70.1 dB at ss_hot on the extracted core. Its area
(core.area_um2) is 6460 um², 94.5 um by 68.4 um, with the output park under the sense pair. How it
is drawn is in doc/layout.rst.

![Core layout](doc/plots/core_layout.png)

The picture is generated by layout/plot.py from build/gds/core.gds (`make layout-png`).

### Open items

The shortest bench of each block, the nyquist bench and the power-down and wake benches were also
run at the corner crossings that the supply and temperature ranges allow, outside CI, with
`make crossings` (doc/crossings.rst). Every row is met there except skew_ps at six of seven
crossings, sfdr_db at sf_cold (68.1 dB, the image from 138.2 ps of skew) and boot_forward_mv at the
four cold crossings.

skew_ps stays open. Three servos that trim the input inverter's threshold from samples of a slowed
clock were tried and not kept, because the sampling switches of the servo lag a falling and a rising
slope differently, an offset of about 160 ps at tt. They are recorded in doc/attempts/skew_ps-1 to 3
and doc/failures.rst.

boot_forward_mv is out of reach at ss_cold and stays printed as unmet. The bootstrap's charge device
is now an NMOS with its drain on vdd and its gate pumped, and the phase generator holds both phases
low through the supply ramp, so the row is met through the ramp at tt, ss_hot and ff_hot and
boot_overstress_mv is met at every corner of the wake bench's sequence. At ss_cold the worst junction is a lower plate over its deep
n-well at t = 0 of the wake bench, 429.5 mV, while vdd is still 0 V and the inputs already sit at
0.9 V. Nothing conducts there, and only the simulator's junction conductances set the plate. The
records and the analysis are in doc/attempts/boot_forward_mv-5 to 7, which the row's out_of_reach
entry names.

### Model and faults

The behavioural model of both paths is crest_hold/model.py. The model bench fits its parameters at
each corner from block simulations (the core's DC gain, the loop's feedback factor and time constant,
each path's gain, offset, static bend, memory and slew rate from the gain deck, each path's sampling
instant from the phases deck, and each side's tracking lag against its level from the switches
bench) and compares it with the whole circuit on a 64-point ramp, which it never uses for the fit.
`make spectrum` (outside CI) computes SNDR, ENOB and SFDR from the model with each corner's
parameters (doc/spectrum.rst). The parameters, the agreement and the spectra are in the datasheet,
doc/datasheet.rst, together with the reasoning behind every size.

Everything still open is listed in `signoff/pending`, which CI prints. Six planted faults prove that
the rows catch what they guard, each caught in the CI run above:

| Fault | Caught by | Figure |
|---|---|---|
| a CMFB refresh pair's output gate on the wrong phase | switch_phases_mv | 637.3 mV at ss_cold |
| the gap feedback's first inverters at minimum length | gap_ns | 1.89 ns at ff_hot |
| an input-pair unit strapped to the other half's folding node in the layout | LVS of the core | device and net mismatch |
| each bootstrap capacitor's lower plate tied to vss | lag_spread_ps | 35,253 ps at ss_cold |
| the vbnc diode drawn as a plain bias unit, the OTA's sinks in triode | gain_error_pct | 0.62 % at ss_hot |
| pd at only one of the two feedback NANDs | pd_phase_mv | 2003 mV at ff_hot |

model_match_mv does not catch the vbnc fault, because the model is fitted to the same circuit and
still follows it.

crest-hold has no synthesizable logic: the phase generator is a transistor-level circuit, as the
specification asks, so no OpenROAD flow applies.

![Held output at tt](doc/plots/held_tt.png)

The plot shows sixteen held samples of the full-scale 156.25 kHz sine after four warm-up periods
from `.ic`, at tt with the drawn core extracted. It is generated by scripts/held_samples.py from the
sine bench's raw file of the CI run's extracted pass (`make sim` makes the same plot in
build/sim/held_tt.png). The largest error there is 0.67 mV. It follows the input's slope and is
largest near the zero crossings, as a lag of about 1.3 ns would be.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | 1.0 Vpp differential at 0.9 V common mode |
| outp, outn | output | held differential sample, 1 pF load a side |
| clk | input | 1 MHz, path A tracks while it is high |
| ibias | input | 10 uA into the bias reference |
| vcmref | input | 0.9 V output common-mode reference |
| pd | input | high powers the IP down: phases off, bias lines pulled off, outputs parked at vcmref; hold high while vdd ramps and 3 us beyond |

## Setting up and running

The project needs ngspice, Magic, netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3.11
with numpy, matplotlib and pytest, and `signoff`, the sign-off tool that judges every row. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

On a fresh machine:

```
make setup sim   # Python packages into build/venv, the drawn core, then the whole sample-and-hold
                 # at tt: prints the held samples and writes build/sim/held_tt.png
make check       # the test command: pytest, then signoff run on each configuration in signoff/
                 # and the schematic pass of crest_hold.toml
make crossings   # outside CI: the shortest benches, the nyquist bench and the power-down and wake
                 # benches at the corner crossings (doc/crossings.rst)
make nyquist-mismatch  # outside CI: the nyquist bench with 30 mismatch samples at tt
make spectrum    # outside CI: SNDR, ENOB and SFDR of the model from the last run (doc/spectrum.rst)
make datasheet   # the datasheet's table and corner plots from the last runs
```

CI runs `bash .ci/run`, which installs make and patch if they are missing, checks that the tools are
on PATH, and runs `make setup` and `make check`. Its time is in doc/ci_time.rst: the last run took
7,559 CPU-seconds on commit 4399a6b (9,297 on 3c6daec), within the budget of 10,000 that this stage
set.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: ota, cmfb, core, sampler, phases, bias, and the top level |
| bench/ | ngspice decks, one a row group |
| layout/ | the klayout.db script that draws the core, and the script that pictures it |
| crest_hold/ | Python that reads ngspice raw files and reduces them to figures, the behavioural model, and the model and spur benches |
| scripts/ | the wire-load script, the held-sample printer and the datasheet's generator |
| signoff/ | the configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| crossings/ | the configuration of the corner crossings, run by hand |
| tests/ | pytest tests of the measurement code, their cases, and the planted faults |
| doc/ | datasheet, design review, design failures and attempts, layout, crossings, spectrum, CI time |
