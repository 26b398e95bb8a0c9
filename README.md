# crest-hold

crest-hold is a double-sampled, flip-around differential sample-and-hold for the 10-bit SAR ADC of a
low-power SKY130 receiver. Two sampling paths share one fully differential folded-cascode OTA. While
path A tracks the input, path B's capacitors are flipped around the OTA and hold its last sample, and
on the next clock phase the roles swap. The OTA is busy in both phases and a held sample is ready at
the end of every half period, so a 1 MHz clock gives 2 MS/s. Output common mode is set by a
switched-capacitor CMFB with one pair of refresh capacitors per path, so the OTA sees the same load
in both phases.

``
             +------------------------------ crest_hold --------------------------------+
  inp, inn ->| sampler A (tracks in p1, holds in p2)      core                          |
             |   Cs 1.02 pF a side, bottom-plate sampled  ----------------------------> |-> outp, outn
             | sampler B (tracks in p2, holds in p1) -->  ota: NMOS-input folded cascode |   (1 pF a side)
             |   top plates <---------------------------  cmfb: C2 sense, C1A and C1B    |
  vcmref  -->|                                              refresh, vcmfb = vcmg        |
  ibias   -->| bias: vbn vbnc vbp vbpc, replica vbcm and vbot ------------------------> |
  clk     -->| phases: p1 p1e p2 p2e and complements -> samplers, cmfb                  |
             +--------------------------------------------------------------------------+
``

The bottom plates sample onto vbot, a replica of the OTA's folding node about 0.3 V below vdd, so the
summing nodes sit there in hold and their switches are PMOS. Each path's summing-node switch opens
on the early edge, before its top-plate gate, so no level-dependent charge is left on the summing
node that the other path inherits. Signal switches are transmission gates with lvt NMOS halves. The
tracking switch's NMOS half is bootstrapped: while tracking, its gate sits about one vdd above the
input on a capacitor charged in the hold, and its body, an isolated p-well in a deep n-well, follows
the input, so its Ron and the tracking lag barely move with the level.
vbcm, the CMFB reference, comes from a half-scale replica of one OTA half with its sinks
diode-connected, so only random mismatch is left in the output common mode. Every sink of the OTA
takes the CMFB gate, so that mismatch meets the gm of all the sinks.

## Results

The two tables below come from the two runs of the same configuration that `make check` makes, in
one `.ci/run` on a clean clone of commit 4aee75e. Only documents and the datasheet's generated files
changed after it, no circuit, bench or script:

- extracted: `signoff run signoff/crest_hold.toml`, with the drawn core extracted (capacitance
  only) and the other blocks as schematics with estimated wire loads;
- schematic: `signoff run signoff/crest_hold.toml -D pass=schematic -D core_layout= -D core_parasitics=
  -D core_schematic=build/wired/core.spice`, every block as a schematic with estimated wire loads.

Both ended in SIGNOFF OPEN, with every row met but the three on the pending list. Note that signoff's
own tables (spec/table.md and spec/values.csv) label the rows of the extracted pass "schematic" too,
because the sampler, phases and bias are never drawn. Its run notes name those three as simulated
from their SPICE netlists, so the core is the extracted one. "Worst" is over the four corners tt, ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 85 C) and ff_hot (ff, 1.98 V,
85 C), except where the row holds at tt only, and over 30 mismatch samples where it says so.

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst | Status |
|---|---|---|---|---|---|---|
| settle_mv, 400 ns after a full-scale step | at most 0.5 mV | 0.048 | 0.048 (tt) | 0.047 | 0.066 (ss_hot) | met |
| gain_error_pct | at most 0.3 % | 0.050 | 0.090 (ss_hot) | 0.049 | 0.093 (ss_hot) | met |
| cm_error_mv, 20 cycles after power-up | at most 20 mV | 0.70 | 0.70 (tt) | 1.75 | 1.75 (tt) | met |
| pm_deg, differential loop in hold | at least 60 deg | 86.3 | 83.8 (ss_cold) | 84.9 | 82.1 (ss_cold) | met |
| cm_pm_deg, CM loop in hold | at least 60 deg | 89.3 | 86.6 (ss_cold) | 90.1 | 85.8 (ss_cold) | met |
| noise_uvrms, .noise estimate plus 2kT/Cs | at most 250 uV | 174.3 (27 C) | 192.7 (85 C) | 172.7 (27 C) | 190.9 (85 C) | met |
| path_offset_mv, 30 mismatch samples at tt | at most 2 mV | | 0.40 | | 0.23 | met |
| power_uw at 1.8 V, 27 C | at most 150 uW | 125.6 | | 125.9 | | met |
| function_tt, held sample error, full-scale sine | at most 5 mV | 0.62 | | 0.63 | | met |
| function, at every corner | at most 5 mV | 0.62 | 0.95 (ss_hot) | 0.63 | 0.98 (ss_hot) | met |
| model_match_mv, model against the transistors on a 64-point ramp | at most 1 mV | 0.011 | 0.150 (ff_hot) | 0.011 | 0.152 (ff_hot) | met |
| spur_dbc (stretch), from the model, 30 mismatch samples at tt | at most -62 dBc | | -74.8 | | -74.6 | met |

The noise row is the specification's estimate: hold-phase `.noise` at the output plus the sampled
2kT/Cs of the track phase, with each Cs read from its simulated capacitor (1.017 pF at tt). The
track-phase `.noise` figure across the capacitors is printed beside it (91.5 uV at 85 C, extracted pass)
and reads about 7 % below 2kT/Cs (98.6 uV), because the kit's model gives an on-switch too little
thermal noise. Not in the row: the summing nodes' own kT/C, frozen when heb opens and carried into
the next sample, about 24 uV differential at 85 C by a design estimate (not simulated). Added in
power it would move the extracted figure at 85 C from 190.9 to 192.4 uV.

The project's own rows, from the same runs:

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst | Status |
|---|---|---|---|---|---|---|
| memory_pct, share of the previous held sample | at most 0.02 % | 0.0007 | 0.012 (ss_hot) | 0.0014 | 0.014 (ss_hot) | met |
| sum_overshoot_v, summing node above vdd | at most 0.3 V | 0.096 | 0.180 (ss_cold) | 0.093 | 0.178 (ss_cold) | met |
| loop_dc_cm_mismatch_mv, 30 mismatch samples at tt | at most 20 mV | | 16.3 | | 12.9 | met |
| sfdr_db, 64 held samples of a full-scale 906.25 kHz sine | at least 70 dB | 96.4 | 74.7 (ss_hot) | 96.1 | 74.0 (ss_hot) | met |
| boot_overstress_mv, bootstrap terminal pairs above vdd, from power-up | at most 100 mV | 151.9 | 231.5 (ss_cold) | 150.6 | 201.3 (ss_cold) | missed, pending after three attempts |
| boot_forward_mv, bootstrap junctions, from power-up | at most 300 mV | 406.3 | 746.6 (ss_cold) | 406.8 | 748.9 (ss_cold) | missed, pending after three attempts |
| ron_input_kohm, tracking switch over 0.65 to 1.15 V, bootstrap clocked | at most 2 kohm | 0.076 | 0.109 (ss_hot) | same | same | met |
| lag_spread_ps, Cs (Ron max - Ron min) of the tracking switch | at most 50 ps | 0.75 | 1.54 (ss_hot) | same | same | met |
| ron_hold_top_kohm, hold switch to output | at most 5 kohm | 0.21 | 4.49 (ss_cold) | same | same | met |
| ron_hold_bottom_kohm, hold switch to summing node | at most 5 kohm | 2.07 | 4.21 (ss_cold) | same | same | met |
| ron_bottom_kohm, bottom-plate switch to vbot | at most 5 kohm | 0.79 | 1.44 (ss_cold) | same | same | met |
| ron_cmfb_out_kohm, CMFB output side and vcmref | at most 100 kohm | 3.8 | 62.7 (ss_cold) | same | same | met |
| ron_cmfb_gate_kohm, CMFB vbcm and vcmfb side | at most 100 kohm | 3.2 | 37.3 (ss_cold) | same | same | met |
| switch_phases_mv, plates at their ports in the real phase sequence | at most 5 mV | 5e-6 | 6e-5 (ss_cold) | same | same | met |
| gap_ns and gap_max_ns, non-overlap of p1 and p2 | 2 to 6 ns | 3.10 | 2.29 (ff_hot), 4.89 (ss_hot) | same | same | met |
| lead_ns and lead_max_ns, early phase ahead of its main phase | 1 to 3 ns | 1.55 | 1.22 (ff_hot), 2.48 (ss_hot) | same | same | met |
| early_margin_ns, main phase falling to the other early phase rising | at least 0.5 ns | 1.13 | 0.81 (ff_hot) | same | same | met |
| skew_ps, sampling instants from T/2 | at most 20 ps | 5.1 | 40.7 (ss_hot), 28.5 (ss_cold) | same | same | missed at ss, pending after three attempts |
| loop_dc_cm_mv, loop_dc_sum_mv and the cmloop and noise twins | at most 20 mV | 0.010, 0.009 | 0.057 (ss_hot) | 0.021, 0.040 | 0.111 (ss_hot) | met |

The SFDR of the held samples near fs/2 at each corner, from the nyquist bench on the transistors and
from the model bench's model of the extracted pass, in the same runs:

| SFDR at 906.25 kHz (dB) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| transistors, extracted core (sfdr_db) | 96.1 | 82.6 | 74.0 | 77.1 |
| transistors, schematic (sfdr_db) | 96.4 | 82.2 | 74.7 | 77.2 |
| model, fitted on the extracted pass (model_sfdr_db) | 96.5 | 81.8 | 74.6 | 85.3 |

The image at fs/2 - fin from the paths' skew sets it at tt and ss_cold, and a third harmonic at
ss_hot and ff_hot. At ss_hot the model has that harmonic from the static bend that it fits to the
gain deck. At ff_hot it gives 8 dB too little. A copy of the nyquist bench with the tone at
156.25 kHz (5 cycles in 64 samples, `signoff sim` on the extracted pass) reads the third harmonic at
-75.4 dBc at ss_hot but -105.6 dBc at ff_hot, so at ss_hot it is the static bend, while at ff_hot it
grows with frequency and is neither the bend nor anything else that the model has. Its cause is not
located. The tracking switch's lag spread is 1.5 ps at most, which puts a third harmonic below
-110 dBc.

![SFDR against corner](doc/plots/corners_sfdr.png)

The switches and phases benches simulate the sampler, the CMFB's schematic and the phase generator
alone, so both runs give them the same figures. The phases bench also runs the clock at 49.9 % and
50.1 % and reads 1000 ps of skew per 0.1 % of duty cycle at every corner, so the incoming clock's
duty error goes straight into skew. After the phase generator's own skew (up to 40.7 ps at the
corners and 137.5 ps at the sf crossing) and mismatch (up to 64.7 ps in the spur bench's 30 samples),
the -62 dBc spur row leaves the clock a duty-cycle tolerance of 50 % within 0.017 % at the four
corners and within 0.008 % at the sf crossing, as worked out in the datasheet. The last row checks that the frozen small-signal
decks stand at the switched circuit's operating point: output common mode at vcmref and summing
nodes at vbot.

The drawn core is judged by `signoff run signoff/core.toml`, which ended in SIGNOFF PASS: no error
in Magic's full DRC rules or the kit's KLayout deck, a netgen LVS match, capacitance-only
extraction, and the core's differential DC gain (core_gain_db, at least 60 dB) of 70.1 dB at tt and
67.3 dB at ss_hot on the extracted core. Its area (core.area_um2) is 6159 um², 91.7 um by 67.2 um.
How it is drawn is in doc/layout.rst.

![Core layout](doc/plots/core_layout.png)

The picture is generated by layout/plot.py from build/gds/core.gds (`make layout-png`).

The shortest bench of each block and the nyquist bench were also run at the corner crossings that
the supply and temperature ranges allow, outside CI, with `make crossings`. Every row is met there
except skew_ps, and sfdr_db at two crossings: 68.1 dB at sf_cold, where the 137.5 ps of skew sets
the image, and 69.5 dB at ff_hot_1v62, where a third harmonic of -69.5 dBc sets it. Both are
recorded with their figures in doc/crossings.rst.

skew_ps stays open. Three servos that trim the input inverter's threshold from samples of a slowed
clock were tried and not kept, because the sampling switches of the servo lag a falling and a rising
slope differently, an offset of about 160 ps at tt. They are recorded in doc/attempts/skew_ps-1 to 3
and doc/failures.rst.

boot_forward_mv and boot_overstress_mv stay open too. Both are judged from power-up, and both are
met once the circuit has run for 3 us. While vdd ramps, the phase generator holds all four phases
near 0.2 V and no device of the bootstrap is above threshold, so the capacitor's plates drift: the
upper plate lags vdd by about a PMOS threshold (406.8 mV of forward bias on the charge device's
drain at tt) and at ss_cold the lower plate floats above the input (748.9 mV). In the first cycles
the outputs start near 1.7 V, and the top plate stands up to 201.3 mV more than vdd above the
switch's gate and body at ss_cold (231.5 mV on the schematic pass). Three attempts at each are in doc/attempts/boot_forward_mv-1 to 3
and boot_overstress_mv-1 to 3. Both need a defined state at power-up, which belongs with the
power-down mode's wake-up.

The behavioural model of both paths is crest_hold/model.py. The model bench fits its parameters at
each corner from block simulations (the core's DC gain, the loop's feedback factor and time constant,
each path's gain, offset, static bend, memory and slew rate from the gain deck, each path's sampling
instant from the phases deck, and each side's tracking lag against its level from the switches
bench) and compares it with the whole circuit on a 64-point ramp, which it never uses for the fit.
It also prints the model's SFDR of a full-scale sine at 29/64 of fs, which the table above gives
beside the transistors'. The spur bench takes each mismatch sample's path gains, offsets, sampling
instants and tracking lags from two short transistor decks and lets the model compute the spur at
fs/2 - fin of a sine at 29/64 of fs. `make spectrum` (outside CI) computes SNDR, ENOB and SFDR from the model with each corner's
parameters (doc/spectrum.rst). The parameters, the agreement and the spectra are in the datasheet,
doc/datasheet.rst, together with the reasoning behind every size.

Everything still open is listed in `signoff/pending`, which CI prints. Five planted faults prove
that the rows catch what they guard: a CMFB refresh pair on one phase (caught by switch_phases_mv),
the gap feedback at minimum length (gap_ns), an input-pair unit strapped to the other half's
folding node in the layout (LVS), the bootstrap capacitor's lower plate tied to vss, which leaves the
tracking switch's gate at a fixed level (lag_spread_ps, 2435 ps at tt against 50 ps on a patched
copy), and the vbnc diode drawn as a plain bias unit (W = 1 um, L = 2 um
instead of W = 0.42 um, L = 4 um). The last leaves the OTA's sinks with about 50 mV across them, in
triode, and moves the model's OTA gain from 3215 to about 309 at tt (70.1 to 49.8 dB, core_gain deck
on a patched copy, extracted core). gain_error_pct catches it at all four corners, from 0.37 % at tt
to 1.17 % at ss_cold against 0.3 %. model_match_mv does not, because the model is fitted to the same
circuit and still follows it (0.044 mV at tt).

crest-hold has no synthesizable logic: the phase generator is a transistor-level circuit, as the
specification asks, so no OpenROAD flow applies.

![Held output at tt](doc/plots/held_tt.png)

The plot shows sixteen held samples of the full-scale 156.25 kHz sine, 20 cycles after power-up, at
tt with the drawn core extracted. It is generated by scripts/held_samples.py from the sine bench's
raw file of the last CI run's extracted pass (`make sim` makes the same plot in build/sim/held_tt.png).
The largest error there is 0.63 mV. It follows the input's slope and is largest near the zero crossings, as a lag of about
1.3 ns would be.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | 1.0 Vpp differential at 0.9 V common mode |
| outp, outn | output | held differential sample, 1 pF load a side |
| clk | input | 1 MHz, path A tracks while it is high |
| ibias | input | 10 uA into the bias reference |
| vcmref | input | 0.9 V output common-mode reference |

## Setting up and running

The project needs ngspice, Magic, netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3.11
with numpy, matplotlib and pytest, and `signoff`, the sign-off tool that judges every row. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

On a fresh machine:

``
make setup sim   # Python packages into build/venv, the drawn core, then the whole sample-and-hold
                 # at tt: prints the held samples and writes build/sim/held_tt.png
make check       # the test command: pytest, then signoff run on each configuration in signoff/
                 # and the schematic pass of crest_hold.toml
make crossings   # outside CI: the shortest benches and the nyquist bench at the corner crossings
make spectrum    # outside CI: SNDR, ENOB and SFDR of the model from the last run (doc/spectrum.rst)
make datasheet   # the datasheet's table and corner plots from the last runs
``

CI runs `bash .ci/run`, which installs make and patch if they are missing, checks that the tools are
on PATH, and runs `make setup` and `make check`. Its time is in doc/ci_time.rst.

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
