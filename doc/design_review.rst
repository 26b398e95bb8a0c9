Design review
=============

The plan was reviewed before design work by reading and calculation, and the landed first circuit
was reviewed again by reading its netlists and simulating copies of its benches (findings 9 to 15).
Each finding below is a case that failed, with the fix that the design carries and the run in this
project that now covers it. Figures are from ``signoff run signoff/crest_hold.toml`` (extracted
core) and its schematic pass with ``-D pass=schematic``, at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold a transmission gate at 0.9 V has both halves near threshold, so a practical gate
       is tens of kohm, its pole takes 20 to 45 deg from the loop and the tracking lag costs 30 mV.
     - serious
     - Bottom plates and summing nodes sit at vbot, about 0.3 V below vdd, behind PMOS switches.
       Signal switches are transmission gates with lvt NMOS halves, sized from a Ron sweep at ss_cold.
     - switches bench (ron_* rows at every corner); pm_deg and function rows at ss_cold
   * - 2
     - Frozen-phase fixtures pinned vcmfb through 1 Gohm, which opened the CM loop at DC and added
       316 uV of resistor noise.
     - serious
     - Fixtures sit across the capacitors they stand for, in series with each capacitor's steady
       voltage, and are noiseless. Noise is integrated from 1 kHz.
     - loop_dc_cm_mv, cmloop_dc_cm_mv, noise_dc_cm_mv rows; noise row
   * - 3
     - The SC-CMFB is proportional, so a 5 % mismatch between the vbp- and vbn-fed currents at a
       corner uses the whole 20 mV of output common-mode error.
     - moderate
     - vbcm comes from a diode-connected replica of the CMFB half of the sinks, so only random
       mismatch is left. The replica matched the OTA to 0.2 mV at all four corners once it was
       built from unit devices (see the design failures).
     - startup bench (cm_error_mv row) at every corner
   * - 4
     - Slewing was budgeted at twice the real current: 0.5 V into 1.7 pF at 10 uA takes 85 ns.
     - moderate
     - The settling budget assumes 85 ns of slewing and a loop time constant of at most 33 ns at ss_hot.
     - settle bench (settle_mv row) at every corner
   * - 5
     - CI time was counted for one pass with half the runs, over the 120-minute limit on two cores.
     - serious
     - Only startup and sine start from power-up, the others from .ic with four warm-up periods,
       and every bench sets its minutes.
     - the CPU time table in the CI time notes
   * - 6
     - The CM loop's phase margin never saw the drawn core, because cmloop reached vcmfb only on the
       schematic.
     - moderate
     - The core brings out vcmfb and vcmg as separate ports, joined in crest_hold. The cmloop deck
       injects between them.
     - cm_pm_deg in the extracted pass (85.1 to 90.1 deg over the four corners)
   * - 7
     - Kind models has no DRC, LVS or extraction check, and a drawn block loses its wire loads, so
       the schematic pass would judge gain and noise without them.
     - serious
     - Wire loads are added by a script into build/wired/, which the listed schematics use.
       The drawn core gets a configuration of kind analog, and CI runs crest_hold.toml twice,
       on the extracted core and on the wired schematic.
     - signoff/core.toml (DRC, LVS, extraction, core_gain_db); the schematic pass
   * - 8
     - The frozen decks put 0 V across Cs, so the summing nodes sat at 0.9 V instead of vbot. At
       ss_cold both halves of the hold switch to the summing node are then off and the input pair's
       tail loses 0.42 V, while the output CM check still passes.
     - serious
     - The Cs fixture carries vcmref - vbot (output to summing node). The decks also print the
       summing nodes' DC level against vbot, which must be within 20 mV.
     - loop_dc_sum_mv and cmloop_dc_sum_mv rows (0.07 mV at tt)

   * - 9
     - A held sample remembers the previous one. The holding path's summing-node switch opened after
       its top-plate gate, so the gate's level-dependent charge reached the shared summing node
       (+6.3 mV differential after a +500 mV output, -0.1 % of the previous sample at tt).
     - serious
     - The summing-node switch takes the early complement of the hold phase (sampler port heb), so
       it opens first. The gain bench holds its levels in a scrambled order so that memory can be
       fitted apart from gain.
     - memory_pct row at every corner, at most 0.02 % (0.0033 % at tt, 0.014 % at ss_hot); gain
       error 0.044 % at tt
   * - 10
     - Path skew is matched only at tt: 40.3 ps at ss_hot, because rising and falling clock edges
       pass unlike devices on their way to the two sampling instants.
     - serious
     - Not fixed. Three servos that trim the input inverter's threshold from samples of a slowed
       clock were tried and not kept, because their sampling switches lag a falling and a rising
       slope differently (about 160 ps of offset at tt, doc/attempts/skew_ps-1 to 3). The phases
       bench now runs 49.9 % and 50.1 % clocks, and the datasheet states the clock duty-cycle
       tolerance that the spur row leaves.
     - skew_ps row, pending (40.3 ps at ss_hot); spur_dbc; skew_per_duty_ps in the phases bench
   * - 11
     - A full-scale step lifts a summing node above the supply (1.866 V at tt, 1.99 V at ff_hot in
       the review), which could forward-bias the PMOS switch junctions at another crossing.
     - moderate
     - The settle bench prints the peak summing-node level above vdd, held by a row of at most
       0.3 V. No circuit change was needed at the four corners.
     - sum_overshoot_v row (0.082 V at tt, 0.169 V at ss_cold); the crossings
   * - 12
     - The sampled noise term read 7 % low, because the kit's model gives an on-switch too little
       thermal noise (83.5 uV at 27 C against 90.2 uV for kT/C).
     - moderate
     - The sampled term is 2kT/Cs with both Cs read from the simulated capacitors at the corner.
       The track-phase .noise figure is printed beside it.
     - noise_uvrms row (170.6 uV at 27 C, 188.5 uV at 85 C, extracted). The summing nodes' own
       kT/C carried into the next sample (about 24 uV at 85 C, estimated) is stated in the README
       and not simulated.
   * - 13
     - A hold that follows an equal level was counted as a downward step.
     - minor
     - Only holds that step by more than half of full scale are classified.
     - the settle post script's tests
   * - 14
     - A differential clock receiver with identical legs needs a 25 uA tail for 20 ps of skew,
       which breaks the power limit.
     - serious
     - Not used. A duty-cycle servo comparing the averages of the clock and its complement was
       weighed and not built, because at 1 MHz each millivolt of its amplifier's offset is about
       280 ps of skew.
     - skew_ps row, pending; power_uw
   * - 15
     - The phases bench loaded p1eb and p2eb with 12 um of PMOS gate, against 17 um at the top
       level once heb exists.
     - minor
     - Bench loads follow the top level. A row holds the delay from a main phase falling to the
       other early phase rising.
     - early_margin_ns row, at least 0.5 ns (0.82 ns at ff_hot)

Two more faults were found while this was built and are kept in the design failures: a mismatch run
on the replica that sets vbcm (33 mV of output CM error in the worst of 30 samples) and a coupling
from each summing node to its own output in the first drawn core (0.031 % of memory).

Checked and found sound in the review: the power arithmetic, sampled noise (99 uV at 85 C), gain
error at 60 dB (0.12 %), loop bandwidth (about 16 MHz), the folding-node pole (about 250 MHz), the
skew spur (-77 dBc at 50 ps), the phase sequence, the CM loop's sign from a discharged start, and
hold leakage.

Review of stages 2 and 3
------------------------

With every row of the specification met, the landed circuit was run as a user of a 10-bit SAR front
end would run it: held samples of full-scale sines through the whole circuit with the drawn core
extracted, read at the end of each hold phase and put through a 64-point FFT. The plan was then read
again with the specification and the netlists. The findings are numbered as in the plan review
(crest-hold plan review, Review of stages 2 and 3).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - At ss_cold a full-scale 906.25 kHz sine gave a third harmonic of -51.0 dBc (SNDR 49.2 dB),
       because the tracking switch's Ron moved from 37 ohm to 1.79 kohm over the input range, so
       the sampling instant moved by about 2 ns with the level. Its budget bounded the worst Ron,
       not the spread.
     - serious
     - The NMOS half of the tracking switch is bootstrapped, in a p-well of its own, and the PMOS
       half is cut to 2.2 um. Rows hold the lag spread and the SFDR near fs/2 at every corner.
     - lag_spread_ps (switches bench) and sfdr_db (nyquist bench), every corner, both passes; the
       design failures
   * - 16
     - The model had no tracking lag and no static bend, so it predicted no harmonic where the
       transistors showed -51 dBc, and the spur bench took each path's sampling instant from the
       early phases alone.
     - moderate
     - The model carries a level-dependent tracking lag per path and side from the switches bench
       and the static bend fitted to the gain deck. The model bench prints its SFDR at 29/64 of fs,
       and the spur bench takes each seed's lags.
     - model bench (model_sfdr_db beside sfdr_db at every corner), model_match_mv, the model's
       known-answer tests
   * - 17
     - The extracted core's output CM error after power-up was 2.23 mV at tt against 0.37 mV on the
       schematic, and unexplained.
     - moderate
     - Located by reruns of the startup deck with groups of extracted capacitors removed: the
       gate-side C1 plates took more charge from the share phase's complement line than from its
       true line. The drawn vcmfb switch now keeps the plate on its inner strip (1.47 mV in the same
       rerun). The rest is recorded in the design failures.
     - cm_error_mv on the extracted pass (1.75 mV at tt in the last CI run, with the bootstrapped
       sampler, against 0.70 mV on the schematic pass); loop_dc_cm_mismatch_mv
   * - 18
     - The switches bench read Ron from a DC point with every phase on, which a bootstrapped gate
       does not have: its boosted node floats where leakages balance.
     - serious
     - The tracking switch is measured in a transient with its bootstrap clocked: a hold of 100 ns,
       then a track phase with the far side 1 mV from the input, and Ron from that source's
       current. The bench prints the boosted gate's level above the input.
     - ron_input_kohm and lag_spread_ps at every corner; the planted bootstrap fault
   * - 19
     - A boosted gate over an NMOS whose body is on vss stands 2.5 to 2.9 V above its body at full
       scale, over the rating of any 1.8 V device, at every corner.
     - serious
     - The switch, the join device and the enable NMOS sit in an isolated p-well in a deep n-well
       at vdd, on the capacitor's lower plate, and the pull-down is cascoded, its cascode in a
       p-well of its own.
     - boot_overstress_mv and boot_forward_mv, read from power-up, every corner, both passes: on
       the sine deck at stage 4, and on the wake deck since stage 5 (findings 24 and 28)
   * - 20
     - 32 held samples at 29/64 of fs hold 14.5 cycles, so an FFT of them reads leakage and not
       distortion.
     - moderate
     - The nyquist bench takes exactly 64 held samples (29 cycles) with a rectangular window, and its
       post script refuses a record that is not coherent.
     - the nyquist post script's tests (a known -75 dBc third harmonic, non-coherent records, a
       truncated raw file)
   * - 21
     - Cutting the replica's units to save power would push the CM mismatch row over its limit.
     - moderate
     - The power cut, a later stage, halves the current per unit and keeps the units.
     - loop_dc_cm_mismatch_mv in both passes after the cut at stage 5, which doubled the reference
       diode's units: 16.7 mV extracted and 15.9 mV on the schematic, worst of 30 samples at tt

Review of stage 4
-----------------

The circuit of stage 4 was run again as a user of a 10-bit SAR front end would run it, 64 held
samples of a full-scale 906.25 kHz sine at four corners with the drawn core extracted, and the
changed plan (a power state, the power cut, the CI budget and the drawing of the other blocks) was
read with the specification, the earlier findings and the netlists. The findings are numbered as in
the plan review (crest-hold plan review, Review of stage 4). Figures in the last column are from the
CI run named in the README's results, unless a single-bench run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - An input of three times full scale, each side near a rail for a few microseconds, lifts the
       pull-down cascode's drain 519 mV over vdd at ss_cold at each hold edge, and the first held
       sample after the input returns is off by up to 32.6 mV at ff_hot.
     - serious
     - Overload is a later part of its own: inputs anywhere between the rails overstress no
       device, and the first held sample after the input returns in range is within 0.5 mV.
     - Not built at this stage and not run: no overload bench exists yet.
   * - 23
     - One CI run took 13,012 CPU-seconds, about 108 minutes on two cores against the 120-minute
       limit, before three more blocks are drawn.
     - serious
     - The spur bench reads each seed's sampling instants from held samples of its own
       whole-circuit sine and no longer runs a 21-level switches deck, the schematic pass runs
       ``--only spec``, and the sine deck starts from ``.ic``.
     - doc/ci_time.rst, from a timed clean-clone run: met. The run of commit 3c6daec took 9,297
       CPU-seconds against 10,000, after the park count's 160 transistors gave way to a delay from
       the bias, the whole-circuit decks took the KLU solver, and the phases, offset and model
       benches were trimmed; the run of commit c13510f had taken 21,931
   * - 24
     - After power-down, vbot and vbcm take time to return, and a park that lets go with the
       phases would leave the CMFB capacitors charged against the wrong vbcm: the output CM near
       1.5 V at ss_cold and the top plate kicked over vdd.
     - serious
     - An output park (a transmission gate a side to vcmref, in the drawn core) closes with pd and
       stays closed, with the phases running, until a delay taken from the bias runs out: a
       capacitor precharged in power-down and discharged from a vbn-mirrored sink, 12.8 to 15.0 us after pd
       falls. A count of four clock periods was built first and was too few at ss_cold: vbcm came
       back only about 4 us after pd fell, and vdd plus 132 mV stood across an input switch when the
       park let go. A count of eight periods then met the rows but cost a third of every
       whole-circuit run (design failures, bootstrap records).
     - wake_cm_error_mv and boot_overstress_mv on the wake deck, every corner, both passes
       (3.87 mV and 89.6 mV at worst); park_release_us printed by the wake deck
   * - 25
     - A clock receiver of up to 10 uA would not fit the cut power, and one ahead of the NOR pair
       that pd does not cut would read at least 10 uA in power-down.
     - moderate
     - The receiver's share is at most 5 uA within power_budget_uw, and pd cuts it. crest-hold has
       no receiver yet: its clock input is the phase generator's input inverter, which pd does not
       cut, and whose switching with the clock running counts in the power-down current.
     - power_budget_uw and pd_current_ua; the receiver itself is not built at this stage
   * - 26
     - Once a block is drawn, a fault that patches only its SPICE no longer reaches the extracted
       netlist that the benches simulate.
     - serious
     - From the stage that draws them, each circuit fault patches the block's SPICE and its layout
       script alike.
     - Not yet applicable: only the core is drawn, and its fault (layout_cross_strap) patches the
       layout script. The other circuit faults patch blocks that are still schematics.
   * - 27
     - Magic may split an isolated p-well into floating islands when it reads GDS, leaving a switch
       inside a deep n-well with a floating body.
     - serious
     - Each tub gets one p-well polygon on the p-well text layer, or every diffusion in it lies
       within reach of a tap on its body net.
     - Not yet applicable: the sampler, which holds the tubs, is not drawn at this stage.
   * - 28
     - No power-down state holds boot_forward_mv under 300 mV during a 100 ns ramp while a PMOS
       charge device's drain sits on vdd below threshold.
     - serious
     - The charge device is an NMOS with its drain on vdd in a p-well of its own and its gate
       pumped, so the ramp forward-biases no junction of the bootstrap. The phase generator's main
       stage is a NAND with pdb, because with pd at the feedback NANDs alone both phases rose for
       11 ns during the ramp.
     - boot_forward_mv on the wake deck, every corner, both passes: met at tt, ss_hot and ff_hot,
       missed at ss_cold at t = 0 (429.5 mV), where only the simulator's junction
       conductances set the lower plate; out of reach with its records (doc/attempts)
   * - 29
     - The spur bench paired each seed's edge skew with another draw's tracking lag, so its image
       at seed 1 read -93.9 dBc where the held samples gave -82.7 dBc.
     - moderate
     - The spur bench fits each path's gain, offset and whole sampling instant, tracking lag
       included, from held samples of the same seed's whole-circuit sine.
     - The spur bench against the nyquist bench at the same 30 samples (``make nyquist-mismatch``,
       commit 12f525d): within 3 dB at 25 of 30 and within 2.1 dB at all 21 whose image is above
       -90 dBc, the first five among them (1.1, 0.8, 0.9, 1.2 and 1.1 dB off). The earlier fits, four samples a path of a 750 kHz
       tone without the third harmonic, read 3.9 to 27.6 dB high and were the fault (design
       failures, Spur bench against the held samples)
   * - 30
     - With mismatch, the held samples' SFDR at tt fell to 69.6 dB, set by the tone at fs/2 from
       the paths' offset difference, and no row showed it.
     - minor
     - Stated in the datasheet beside sfdr_db as the figure under mismatch, from a recorded run.
     - ``make nyquist-mismatch`` (crossings/nyquist_mismatch.toml, 30 samples at tt, outside CI):
       62.9 to 85.7 dB over the 30 samples (commit 12f525d), under 70 dB in 9 and set by the tone
       at fs/2 in 26, stated in the datasheet
   * - 31
     - pd falling at the end of the ramp leaves the park open at ss_cold and ss_hot and
       boot_overstress_mv over its limit.
     - serious
     - The datasheet requires pd high 3 us with vdd in range.
     - Wake bench. Startup-deck copies outside CI
