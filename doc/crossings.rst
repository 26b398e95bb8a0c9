Corner crossings
================

CI judges crest-hold at tt and at three locked corners, which pair the slow process with the low
supply (ss_cold, ss_hot) and the fast process with the high supply (ff_hot). The specification's
ranges, a supply of 1.62 to 1.98 V and a temperature of -40 to 85 C, also allow the crossings
between them: the slow process at the high supply and cold, the fast process at the low supply, and
resistors and capacitors skewed against the transistors. Before the corners count as closed, we run
the shortest bench of each block once at these crossings, by hand and outside CI.

Configuration
-------------

The crossings live in ``crossings/crest_hold_crossings.toml``. CI runs every configuration in
signoff/, so this one sits outside it, and its own name (``crest_hold_crossings``) keeps its run in
build/signoff/crest_hold_crossings/. It repeats five bench entries of the sign-off configuration
(settle, loop, cmloop, switches and phases) and every row that those benches judge, with the same
limits. The settle bench is the short whole-circuit run, started from ``.ic``.

We chose a standalone file over one that includes ``signoff/crest_hold.toml`` and adds corners.
Included rows cannot be changed, so every bench of the sign-off configuration would run at all
eleven corners, including sf and fs, and the rows without a bench yet would fail there too. At the
per-bench CPU times at tt in CI time, that is about 2,400 CPU-seconds for the corners alone, before
the 30-sample offset bench, against the 740 of this run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Resistors and capacitors
     - Supply (V)
     - Temperature (C)
     - Benches
   * - ss_cold_1v98
     - ss
     - high
     - 1.98
     - -40
     - all five
   * - ff_hot_1v62
     - ff
     - low
     - 1.62
     - 85
     - all five
   * - ff_cold_1v62
     - ff
     - low
     - 1.62
     - -40
     - all five
   * - ss_hot_rc_low
     - ss
     - low
     - 1.62
     - 85
     - all five
   * - ff_hot_rc_high
     - ff
     - high
     - 1.98
     - 85
     - all five
   * - sf_cold
     - sf
     - nominal
     - 1.62
     - -40
     - switches, phases
   * - fs_cold
     - fs
     - nominal
     - 1.62
     - -40
     - switches, phases

The skewed processes move NMOS against PMOS, which the switches and phases benches judge directly,
so the rows of the settle, loop and cmloop benches carry ``corners`` with the other five crossings.
The mismatch row ``loop_dc_cm_mismatch_mv`` runs its 30 fixed-seed samples at each of those five.

Running
-------

``make crossings`` writes build/wired/ from spice/ and then runs::

   signoff run crossings/crest_hold_crossings.toml

The run behind every figure below took 190 s of wall time and 740 CPU-seconds (704 s user, 36 s
system), timed by ``/usr/bin/time`` around ``make crossings`` on the shared 8-core machine, with
ngspice at one thread. It ends with SIGNOFF FAIL, because ``skew_ps`` is missed and no pending entry
covers this configuration's name. All figures are from the schematic netlists with estimated wire
loads. No layout was simulated, and the gain, startup, sine, offset and noise benches were not run
at the crossings.

Whole circuit
-------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_1v98
     - ff_hot_1v62
     - ff_cold_1v62
     - ss_hot_rc_low
     - ff_hot_rc_high
     - Netlist
     - Verdict
   * - ``settle_mv``
     - at most 0.5 mV
     - 0.0460
     - 0.0328
     - 0.0363
     - 0.0343
     - 0.0289
     - schematic, wire loads
     - met
   * - ``sum_overshoot_v``
     - at most 0.3 V
     - 0.131
     - 0.0528
     - 0.151
     - 0.0415
     - 0.0433
     - schematic, wire loads
     - met
   * - ``pm_deg``
     - at least 60 deg
     - 86.5
     - 86.4
     - 85.6
     - 86.0
     - 87.1
     - schematic, wire loads
     - met
   * - ``cm_pm_deg``
     - at least 60 deg
     - 89.4
     - 89.3
     - 89.1
     - 89.1
     - 89.5
     - schematic, wire loads
     - met
   * - ``loop_dc_cm_mismatch_mv``, worst of 30 samples
     - at most 20 mV
     - 16.0
     - 16.3
     - 15.8
     - 16.4
     - 16.6
     - schematic, wire loads
     - met
   * - ``loop_dc_cm_mv``
     - at most 20 mV
     - 0.0286
     - 0.0438
     - 0.0272
     - 0.00385
     - 0.0172
     - schematic, wire loads
     - met
   * - ``loop_dc_sum_mv``
     - at most 20 mV
     - 0.0451
     - 0.00542
     - 0.0126
     - 0.0539
     - 0.0332
     - schematic, wire loads
     - met
   * - ``cmloop_dc_cm_mv``
     - at most 20 mV
     - 0.0286
     - 0.0438
     - 0.0272
     - 0.00385
     - 0.0172
     - schematic, wire loads
     - met
   * - ``cmloop_dc_sum_mv``
     - at most 20 mV
     - 0.0451
     - 0.00542
     - 0.0126
     - 0.0539
     - 0.0332
     - schematic, wire loads
     - met

The loop and cmloop decks start from the same frozen operating point, so their DC rows agree.

Switches and phase generator
----------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_1v98
     - ff_hot_1v62
     - ff_cold_1v62
     - ss_hot_rc_low
     - ff_hot_rc_high
     - sf_cold
     - fs_cold
     - Netlist
     - Verdict
   * - ``ron_input_kohm``
     - at most 2 kohm
     - 0.107
     - 0.0689
     - 0.206
     - 0.165
     - 0.0297
     - 0.668
     - 0.461
     - schematic, wire loads
     - met
   * - ``ron_hold_top_kohm``
     - at most 5 kohm
     - 0.270
     - 0.170
     - 0.512
     - 0.410
     - 0.0747
     - 1.66
     - 1.15
     - schematic, wire loads
     - met
   * - ``ron_hold_bottom_kohm``
     - at most 5 kohm
     - 1.97
     - 2.17
     - 2.77
     - 3.01
     - 1.46
     - 4.77
     - 2.71
     - schematic, wire loads
     - met
   * - ``ron_bottom_kohm``
     - at most 5 kohm
     - 0.753
     - 0.832
     - 0.999
     - 1.12
     - 0.584
     - 1.54
     - 0.998
     - schematic, wire loads
     - met
   * - ``ron_cmfb_out_kohm``
     - at most 100 kohm
     - 2.45
     - 3.07
     - 7.46
     - 6.76
     - 0.624
     - 24.9
     - 14.6
     - schematic, wire loads
     - met
   * - ``ron_cmfb_gate_kohm``
     - at most 100 kohm
     - 2.20
     - 5.65
     - 5.63
     - 17.8
     - 1.83
     - 5.04
     - 64.5
     - schematic, wire loads
     - met
   * - ``switch_phases_mv``
     - at most 5 mV
     - 3.5e-6
     - 1.5e-5
     - 9.0e-6
     - 4.3e-5
     - 7.1e-6
     - 2.2e-5
     - 1.0e-4
     - schematic, wire loads
     - met
   * - ``gap_ns``
     - at least 2 ns
     - 2.70
     - 3.47
     - 3.64
     - 4.96
     - 2.35
     - 4.69
     - 3.86
     - schematic, wire loads
     - met
   * - ``gap_max_ns``
     - at most 6 ns
     - 2.70
     - 3.47
     - 3.64
     - 4.96
     - 2.35
     - 4.69
     - 3.86
     - schematic, wire loads
     - met
   * - ``lead_ns``
     - at least 1 ns
     - 1.33
     - 1.83
     - 1.75
     - 2.58
     - 1.26
     - 2.17
     - 1.93
     - schematic, wire loads
     - met
   * - ``lead_max_ns``
     - at most 3 ns
     - 1.33
     - 1.83
     - 1.75
     - 2.58
     - 1.26
     - 2.17
     - 1.93
     - schematic, wire loads
     - met
   * - ``early_margin_ns``
     - at least 0.5 ns
     - 1.06
     - 1.20
     - 1.30
     - 1.83
     - 0.836
     - 1.69
     - 1.47
     - schematic, wire loads
     - met
   * - ``skew_ps``
     - at most 20 ps
     - 44.0
     - 42.8
     - 25.3
     - 39.5
     - 5.8
     - 138.2
     - 74.2
     - schematic, wire loads
     - missed at ss_cold_1v98, ff_hot_1v62, ff_cold_1v62, ss_hot_rc_low, sf_cold, fs_cold

The tightest row that is met is ``ron_hold_bottom_kohm`` at sf_cold, 4.77 kohm against 5 kohm.

Skew at the crossings
---------------------

``skew_ps`` is missed at six of the seven crossings, by up to 138 ps at sf_cold. To find the cause,
a copy of the phases deck measured the crossing time of every stage on both sampling edges, and a
DC sweep of one pair of the input inverter gave its switching threshold. Both ran through
``signoff sim`` at each corner, on the schematic with wire loads. The sign is that of the interval
from the p2e sampling edge to the p1e one, less 500 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input threshold from vdd/2 (mV)
     - Input inverter (ps)
     - Later stages (ps)
     - Skew (ps)
   * - tt
     - +0.4
     - -4
     - +9
     - +5
   * - ss_cold_1v98
     - -36.4
     - +34
     - +10
     - +44
   * - ff_hot_1v62
     - +36.8
     - -48
     - +5
     - -43
   * - ff_cold_1v62
     - -33.1
     - +35
     - -10
     - +25
   * - ss_hot_rc_low
     - +54.3
     - -70
     - +31
     - -39
   * - ff_hot_rc_high
     - +15.0
     - -16
     - +11
     - -5
   * - sf_cold
     - -143.0
     - +170
     - -31
     - +139
   * - fs_cold
     - +73.2
     - -93
     - +22
     - -71

Path A samples on the falling clock edge and path B on the rising one, so an input threshold away
from vdd/2 moves the two edges in opposite directions and lengthens one half period at the expense
of the other. With the specification's 1 ns clock edges this costs about 1.2 ps per mV at 1.62 V.
The threshold of the input inverter follows the strength of its NMOS against its PMOS, which process,
supply and temperature all move, and it ranges from -143 to +73 mV over the crossings. Note that in
the kit's sf models the narrow NMOS is the stronger device (at 1.62 V and -40 C it carries 4.5 times
its tt current at mid-supply, and the PMOS 0.14 times), so the threshold falls at sf. The later
stages pass the two edges through opposite devices too (the split's PMOS against its pass gate, and
the NOR pull-downs), and their difference spreads from -31 to +31 ps over the crossings, against
+9 ps at tt. The miss stands until the phase generator is changed or the case is listed.
