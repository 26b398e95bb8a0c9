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
build/signoff/crest_hold_crossings/. It repeats eight bench entries of the sign-off configuration
(settle, loop, cmloop, switches, phases, nyquist, powerdown and wake) and every row that those
benches judge, with the same limits. The settle, nyquist and wake benches are the whole-circuit runs,
the first two started from ``.ic`` and the wake bench from power-up. The core is given its
layout as in the extracted pass of the sign-off configuration (build/gds/core.gds against
spice/core.spice, capacitance only), so every whole-circuit bench simulates the extracted core. The
sampler, the phase generator and the bias network are not drawn and stay schematics with estimated
wire loads.

The core's own bench (core_gain) and its row ``core_gain_db``, at least 60 dB, are taken from the
core's configuration, signoff/core.toml, and sit in the same file. A configuration of kind analog
for the core alone must have a typical corner and two process extremes, and signoff refuses to read
one that has only these crossings. Because bias is a listed cell here, the gain deck takes the bias
network from build/wired/ rather than from spice/. The wire loads are capacitors only, so the DC
gain does not change.

We chose a standalone file over one that includes ``signoff/crest_hold.toml`` and adds corners.
Included rows cannot be changed, so every bench of the sign-off configuration would run at all
eleven corners, including sf and fs, and the rows without a bench yet would fail there too. At the
per-bench CPU times at tt of stage 3, that was about 2,400 CPU-seconds for the corners alone, before
the 30-sample offset bench, against the 1,060 that this file took then.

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
     - all nine
   * - ff_hot_1v62
     - ff
     - low
     - 1.62
     - 85
     - all nine
   * - ff_cold_1v62
     - ff
     - low
     - 1.62
     - -40
     - all nine
   * - ss_hot_rc_low
     - ss
     - low
     - 1.62
     - 85
     - all nine
   * - ff_hot_rc_high
     - ff
     - high
     - 1.98
     - 85
     - all nine
   * - sf_cold
     - sf
     - nominal
     - 1.62
     - -40
     - switches, phases, nyquist, powerdown, wake
   * - fs_cold
     - fs
     - nominal
     - 1.62
     - -40
     - switches, phases, nyquist, powerdown, wake

The skewed processes move NMOS against PMOS, which the switches and phases benches judge directly,
so the rows of the settle, loop, cmloop and core_gain benches carry ``corners`` with the other
five crossings. The nyquist bench runs at all seven, because the tracking switch's PMOS half moves
against its NMOS half there and the path skew is largest, and so do the powerdown and wake benches,
because the park count and the bias restart race each other at wake-up. The mismatch row ``loop_dc_cm_mismatch_mv`` runs its 30 fixed-seed samples at each
of those five.

Running
-------

``make crossings`` writes build/wired/ from spice/ and build/gds/core.gds from layout/core.py, and
then runs::

   signoff run crossings/crest_hold_crossings.toml

The run on commit 12f525d took 7 min 8 s of wall time and 3,022 CPU-seconds (2,992 s user, 30 s
system), timed by ``/usr/bin/time`` around ``make crossings`` on the 8-core machine with ngspice at
one thread. It ended with SIGNOFF OPEN: every row is met but skew_ps, sfdr_db at sf_cold and
boot_forward_mv at the four cold crossings, which are on the pending list. The table below is from
that run.

The run before it, on commit 54a7cb0, read boot_overstress_mv at 285 mV at ff_cold_1v62: with the
full-scale replica, vbot came back within 250 ns of pd falling, far ahead of the summing nodes, and the
first track edge kicked a holding path's top plates to 1.86 V (design failures, "vbot back too fast
for the summing nodes at a cold fast crossing"). vbot's capacitor now doubles with the replica. The
park's release delay runs 9.6 us (ff_cold_1v62) to 16.2 us (ff_hot_rc_high) at the crossings
(park_release_us, wake bench), and the park closes again 15 to 77 ns after pd rises in a p1 phase
(park_close_ns).

The run of stage 5 with the eight-stage park count, on commit 2af4457, took 15 min 5 s of wall time
and 6,525 CPU-seconds. A first run of stage 5 on the same day read 20.3 to 22.3 dB of SFDR at
sf_cold, fs_cold and ff_hot_rc_high, because the decks from ``.ic`` set only the slaves of the park
count of the time (design failures, "Park count emptied at the start of the decks from .ic"). Neither
run's figures are used here.

Every row of the file, worst value at each crossing:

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
     - Verdict
   * - ``settle_mv``
     - at most 0.5 mV
     - 0.233
     - 0.074
     - 0.111
     - 0.148
     - 0.104
     - not run
     - not run
     - met
   * - ``sum_overshoot_v``
     - at most 0.3 V
     - 0.151
     - 0.046
     - 0.155
     - 0.029
     - 0.049
     - not run
     - not run
     - met
   * - ``pm_deg``
     - at least 60 deg
     - 86.2
     - 85.9
     - 85.5
     - 85.7
     - 86.5
     - not run
     - not run
     - met
   * - ``cm_pm_deg``
     - at least 60 deg
     - 89.9
     - 89.9
     - 89.7
     - 89.7
     - 90.0
     - not run
     - not run
     - met
   * - ``loop_dc_cm_mismatch_mv``
     - at most 20 mV
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
   * - ``loop_dc_cm_mv``
     - at most 20 mV
     - 0.056
     - 0.044
     - 0.020
     - 0.070
     - 0.057
     - not run
     - not run
     - met
   * - ``loop_dc_sum_mv``
     - at most 20 mV
     - 0.071
     - 0.118
     - 0.034
     - 0.145
     - 0.132
     - not run
     - not run
     - met
   * - ``cmloop_dc_cm_mv``
     - at most 20 mV
     - 0.056
     - 0.044
     - 0.020
     - 0.070
     - 0.057
     - not run
     - not run
     - met
   * - ``cmloop_dc_sum_mv``
     - at most 20 mV
     - 0.071
     - 0.118
     - 0.034
     - 0.145
     - 0.132
     - not run
     - not run
     - met
   * - ``core_gain_db``
     - at least 60 dB
     - 73.8
     - 70.7
     - 71.4
     - 70.1
     - 73.7
     - not run
     - not run
     - met
   * - ``ron_input_kohm``
     - at most 2 kohm
     - 0.070
     - 0.099
     - 0.068
     - 0.122
     - 0.079
     - 0.070
     - 0.092
     - met
   * - ``lag_spread_ps``
     - at most 50 ps
     - 9.05
     - 10.5
     - 6.68
     - 11.0
     - 6.47
     - 6.73
     - 21.9
     - met
   * - ``ron_hold_top_kohm``
     - at most 5 kohm
     - 0.270
     - 0.170
     - 0.512
     - 0.410
     - 0.075
     - 1.66
     - 1.15
     - met
   * - ``ron_hold_bottom_kohm``
     - at most 5 kohm
     - 1.26
     - 1.86
     - 2.71
     - 2.32
     - 1.07
     - 4.88
     - 2.41
     - met
   * - ``ron_bottom_kohm``
     - at most 5 kohm
     - 0.691
     - 0.981
     - 1.26
     - 1.20
     - 0.608
     - 1.93
     - 1.17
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
     - met
   * - ``switch_phases_mv``
     - at most 5 mV
     - 3.5e-06
     - 1.5e-05
     - 9.0e-06
     - 3.7e-05
     - 6.6e-06
     - 2.2e-05
     - 1.0e-04
     - met
   * - ``gap_ns``
     - at least 2 ns
     - 2.62
     - 3.45
     - 3.62
     - 4.87
     - 2.31
     - 4.69
     - 3.78
     - met
   * - ``gap_max_ns``
     - at most 6 ns
     - 2.62
     - 3.45
     - 3.62
     - 4.87
     - 2.31
     - 4.70
     - 3.78
     - met
   * - ``lead_ns``
     - at least 1 ns
     - 1.28
     - 1.76
     - 1.71
     - 2.50
     - 1.20
     - 2.12
     - 1.87
     - met
   * - ``lead_max_ns``
     - at most 3 ns
     - 1.28
     - 1.76
     - 1.71
     - 2.50
     - 1.20
     - 2.12
     - 1.87
     - met
   * - ``early_margin_ns``
     - at least 0.5 ns
     - 1.10
     - 1.28
     - 1.39
     - 1.88
     - 0.879
     - 1.83
     - 1.51
     - met
   * - ``skew_ps``
     - at most 20 ps
     - 44.3
     - 42.9
     - 25.6
     - 40.3
     - 5.70
     - 138.2
     - 73.7
     - missed
   * - ``sfdr_db``
     - at least 70 dB
     - 77.7
     - 77.9
     - 82.7
     - 79.1
     - 95.0
     - 68.1
     - 73.9
     - missed
   * - ``pd_current_ua``
     - at most 5 uA
     - 0.064
     - 1.50
     - 0.049
     - 0.076
     - 3.24
     - 0.044
     - 0.043
     - met
   * - ``pd_phase_mv``
     - at most 50 mV
     - 4.2e-03
     - 0.080
     - 3.6e-03
     - 6.3e-03
     - 0.136
     - 2.7e-03
     - 3.3e-03
     - met
   * - ``wake_cm_error_mv``
     - at most 20 mV
     - 3.95
     - 3.01
     - 2.71
     - 2.32
     - 3.59
     - 2.44
     - 3.08
     - met
   * - ``wake_error_mv``
     - at most 5 mV
     - 0.682
     - 0.665
     - 0.675
     - 0.873
     - 0.569
     - 0.937
     - 0.686
     - met
   * - ``boot_overstress_mv``
     - at most 100 mV
     - 78.4
     - 69.5
     - 67.5
     - 70.4
     - 88.9
     - 65.6
     - 82.3
     - met
   * - ``boot_forward_mv``
     - at most 300 mV
     - 429.5
     - 183.9
     - 397.7
     - 226.2
     - 191.2
     - 441.8
     - 381.5
     - missed

The misses are those of the pending list. ``skew_ps`` is missed at six of the seven crossings and
sets the image that takes ``sfdr_db`` under 70 dB at sf_cold. ``boot_forward_mv`` is missed at the
four cold crossings, each time on a bootstraps' lower plate over the deep n-well at t = 0, where
the simulator's junction conductances set it (the same item as at ss_cold, Known limits of the
datasheet). The third harmonic that set ``sfdr_db`` at ff_hot_1v62 in stage 4 (69.5 dB) is gone with
the summing-node switches at L = 0.25 um: 77.9 dB there now, set by the image. The power-down and
wake rows are met at every crossing.

The sections below hold the tables and analysis of the stage-4 run, 6 min 12 s of wall time and
2,590 CPU-seconds, before the power-down mode, the power cut and the longer summing-node switches.
Where they differ, the table above is the current figure.

The rows of the settle, loop and cmloop benches are from the extracted core with the other blocks as
schematics, and ``core_gain_db`` is from the extracted core with the bias schematic. The switches
bench takes the CMFB from its own schematic rather than from the drawn core, and the phases bench
holds no drawn block, so their rows are schematic figures. Note that signoff's own table in the run
folder (spec/table.md) marks every row "on the schematic", because every bench holds at least one
block that is not drawn. The extracted wiring is written as plain capacitors, so it does not follow
the res and cap skew of the crossings, while the kit's devices do. The gain, startup, sine, offset
and noise benches were not run at the crossings, and the core's gain was not run with mismatch.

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
     - 0.0558
     - 0.0516
     - 0.0489
     - 0.0826
     - 0.0328
     - extracted core, other blocks schematic
     - met
   * - ``sum_overshoot_v``
     - at most 0.3 V
     - 0.148
     - 0.0595
     - 0.159
     - 0.0481
     - 0.0548
     - extracted core, other blocks schematic
     - met
   * - ``pm_deg``
     - at least 60 deg
     - 85.0
     - 84.8
     - 84.1
     - 84.6
     - 85.7
     - extracted core, other blocks schematic
     - met
   * - ``cm_pm_deg``
     - at least 60 deg
     - 90.0
     - 90.1
     - 89.8
     - 89.7
     - 90.2
     - extracted core, other blocks schematic
     - met
   * - ``loop_dc_cm_mismatch_mv``, worst of 30 samples
     - at most 20 mV
     - 12.7
     - 12.9
     - 12.6
     - 13.0
     - 13.1
     - extracted core, other blocks schematic
     - met
   * - ``loop_dc_cm_mv``
     - at most 20 mV
     - 0.0616
     - 0.0110
     - 0.00380
     - 0.0607
     - 0.0377
     - extracted core, other blocks schematic
     - met
   * - ``loop_dc_sum_mv``
     - at most 20 mV
     - 0.0781
     - 0.0602
     - 0.0184
     - 0.111
     - 0.0881
     - extracted core, other blocks schematic
     - met
   * - ``cmloop_dc_cm_mv``
     - at most 20 mV
     - 0.0616
     - 0.0110
     - 0.00380
     - 0.0607
     - 0.0377
     - extracted core, other blocks schematic
     - met
   * - ``cmloop_dc_sum_mv``
     - at most 20 mV
     - 0.0781
     - 0.0602
     - 0.0184
     - 0.111
     - 0.0881
     - extracted core, other blocks schematic
     - met

The loop and cmloop decks start from the same frozen operating point, so their DC rows agree. The
row closest to its limit is ``loop_dc_cm_mismatch_mv`` at ff_hot_rc_high, 13.1 mV against 20 mV.

Core gain
---------

bench/core_gain.sp holds the phases as with the clock high, closes the CM loop through its DC
fixture and steps the summing nodes by 40 uV about vbot. The gain row is judged, and the DC output
common mode that the deck also prints is given for reference.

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
   * - ``core_gain_db``
     - at least 60 dB
     - 71.5
     - 67.5
     - 68.3
     - 67.3
     - 70.9
     - extracted core, bias schematic
     - met
   * - ``cm_error_mv``, DC output common mode from vcmref
     - none
     - 0.161
     - 0.127
     - 0.0968
     - 0.183
     - 0.154
     - extracted core, bias schematic
     - printed, not judged

The gain follows the supply more than the process. The three crossings at 1.62 V give 67.3 to
68.3 dB and the two at 1.98 V give 70.9 and 71.5 dB, so the lowest is 7.3 dB above the limit. The
core and the bias network contain no resistors and capacitors do not act at DC, so the gain does not
depend on the res and cap corner. ss_hot_rc_low and ff_hot_rc_high therefore repeat the figures that
``signoff run signoff/core.toml`` gives at ss_hot and ff_hot, which differ from them only in res and
cap.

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
     - 0.0625
     - 0.0894
     - 0.0610
     - 0.110
     - 0.0754
     - 0.0633
     - 0.0703
     - sampler schematic, wire loads
     - met
   * - ``lag_spread_ps``
     - at most 50 ps
     - 0.263
     - 0.441
     - 0.414
     - 1.01
     - 0.676
     - 0.320
     - 0.592
     - sampler schematic, wire loads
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
     - sampler schematic, wire loads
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
     - sampler schematic, wire loads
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
     - sampler schematic, wire loads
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
     - CMFB schematic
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
     - CMFB schematic
     - met
   * - ``switch_phases_mv``
     - at most 5 mV
     - 3.5e-6
     - 5.0e-5
     - 9.0e-6
     - 3.7e-5
     - 3.3e-5
     - 2.2e-5
     - 1.0e-4
     - sampler and CMFB schematics
     - met
   * - ``gap_ns``
     - at least 2 ns
     - 2.64
     - 3.40
     - 3.59
     - 4.89
     - 2.29
     - 4.62
     - 3.80
     - phases schematic, wire loads
     - met
   * - ``gap_max_ns``
     - at most 6 ns
     - 2.64
     - 3.40
     - 3.59
     - 4.89
     - 2.29
     - 4.62
     - 3.80
     - phases schematic, wire loads
     - met
   * - ``lead_ns``
     - at least 1 ns
     - 1.28
     - 1.77
     - 1.70
     - 2.50
     - 1.20
     - 2.12
     - 1.87
     - phases schematic, wire loads
     - met
   * - ``lead_max_ns``
     - at most 3 ns
     - 1.28
     - 1.77
     - 1.70
     - 2.50
     - 1.20
     - 2.12
     - 1.87
     - phases schematic, wire loads
     - met
   * - ``early_margin_ns``
     - at least 0.5 ns
     - 1.05
     - 1.18
     - 1.30
     - 1.82
     - 0.819
     - 1.70
     - 1.46
     - phases schematic, wire loads
     - met
   * - ``skew_ps``
     - at most 20 ps
     - 44.0
     - 42.5
     - 23.1
     - 40.2
     - 5.20
     - 138
     - 73.9
     - phases schematic, wire loads
     - missed at ss_cold_1v98, ff_hot_1v62, ff_cold_1v62, ss_hot_rc_low, sf_cold, fs_cold

The tightest row that is met is ``ron_hold_bottom_kohm`` at sf_cold, 4.77 kohm against 5 kohm.

Linearity near fs/2
-------------------

The nyquist bench runs the whole circuit (extracted core, other blocks schematic with wire loads) on
a full-scale sine at 29/64 of fs and takes the spectrum of exactly 64 held samples. The table gives
its row and the largest spurs that the post script prints, in dBc.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``sfdr_db`` (at least 70 dB)
     - Third harmonic
     - Fifth harmonic
     - Image at fs/2 - fin
     - Verdict
   * - ss_cold_1v98
     - 77.8
     - -98.0
     - -116.2
     - -77.8
     - met
   * - ff_hot_1v62
     - 69.5
     - -69.5
     - -78.7
     - -77.7
     - missed
   * - ff_cold_1v62
     - 82.4
     - -97.3
     - -106.2
     - -82.4
     - met
   * - ss_hot_rc_low
     - 73.3
     - -73.3
     - -85.5
     - -79.4
     - met
   * - ff_hot_rc_high
     - 75.0
     - -75.0
     - -82.6
     - -94.7
     - met
   * - sf_cold
     - 68.1
     - -98.7
     - -100.5
     - -68.1
     - missed
   * - fs_cold
     - 74.0
     - -90.1
     - -96.3
     - -74.0
     - met

The row is missed at two crossings. At sf_cold the image sets it, at -68.1 dBc. That is the path
skew of 137.5 ps at this crossing, which the image's 20 log10(pi fin dt) puts at -68.1 dBc as
well, so it is the open ``skew_ps`` item (see below) and not the sampler. At ff_hot_1v62 the third
harmonic sets it, -69.5 dBc, 0.5 dB short, with the fifth 9 dB below it. The tracking lag cannot
give that much there, because the lag spread at this crossing is 0.44 ps, which puts a third
harmonic below -120 dBc. The same pattern, weaker, is at the other hot crossings (-73.3 dBc at
ss_hot_rc_low and -75.0 dBc at ff_hot_rc_high) and at the locked hot corners (-74.0 dBc at ss_hot
and -77.1 dBc at ff_hot in ``signoff sim signoff/crest_hold.toml nyquist``). At ss_hot the model
bench's model, whose third-order terms there are the static bend fitted to the gain deck (a3 of
-0.0028 per V^2) and a lag that moves by 0.5 ps, gives -74.6 dBc against the transistors' -74.0 dBc
(``signoff sim signoff/crest_hold.toml model --corner ss_hot``), and a copy of the nyquist bench
with the tone at 156.25 kHz reads -75.4 dBc there, so at ss_hot it is the held output's static bend.
At the locked ff_hot corner, though, the same copy reads -105.6 dBc against -77.1 dBc at 906.25 kHz,
so there the third harmonic grows steeply with frequency and is not the bend. Neither was run at
ff_hot_1v62, so which of the two sets its -69.5 dBc is not known, and the miss is not mended in
this stage.

Skew at the crossings
---------------------

``skew_ps`` is missed at six of the seven crossings, by up to 138 ps at sf_cold. To find the cause,
a copy of the phases deck measured the crossing time of every stage on both sampling edges, and a
DC sweep of one pair of the input inverter gave its switching threshold. Both ran through
``signoff sim`` at each corner, on the schematic with wire loads, and the table's figures are from
those runs rather than from the crossings run. The sign is that of the interval from the p2e
sampling edge to the p1e one, less 500 ns.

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
+9 ps at tt. Three servos that trim the input inverter's threshold were tried and not kept
(doc/attempts/skew_ps-1 to 3), so the miss stands and skew_ps is on the pending list.

Clock duty cycle
----------------

The phases bench also runs the clock at 49.9 % and 50.1 % (pulse widths of 498 ns and 500 ns with
1 ns edges) and prints the interval from path B's sampling instant to path A's less T/2 in each
case. The table is from the same ``make crossings`` run (phase generator schematic with wire loads).

.. list-table::
   :header-rows: 1

   * - Crossing
     - At 50 % (skew_ps)
     - At 49.9 % (ps)
     - At 50.1 % (ps)
     - Skew per 0.1 % of duty (ps)
   * - ss_cold_1v98
     - 44.0
     - -953.2
     - +1043.6
     - 998
   * - ff_hot_1v62
     - 42.5
     - -1042.9
     - +957.1
     - 1000
   * - ff_cold_1v62
     - 23.1
     - -974.1
     - +1025.9
     - 1000
   * - ss_hot_rc_low
     - 40.2
     - -1040.1
     - +959.9
     - 1000
   * - ff_hot_rc_high
     - 5.2
     - -1006.3
     - +993.7
     - 1000
   * - sf_cold
     - 137.5
     - -865.5
     - +1134.0
     - 1000
   * - fs_cold
     - 73.9
     - -1069.7
     - +929.3
     - 1000

The skew moves by the change of the clock's high time at every crossing, within 2 ps, and the
generator's own skew adds to it unchanged. Nothing in the generator corrects the incoming clock's duty cycle, so
its tolerance is what the spur row leaves after the generator and mismatch. The datasheet works it
out (about 0.007 % of duty at the sf crossing).

SFDR under mismatch
-------------------

``make nyquist-mismatch`` runs crossings/nyquist_mismatch.toml: the nyquist bench with 30 fixed-seed
mismatch samples at tt, on the extracted core, outside CI. Its run on commit 12f525d took 8 min 2 s
of wall time and 3,581 CPU-seconds (3,574 s user, 7 s system), timed by ``/usr/bin/time`` right
after the crossings run, with nothing else on the machine.

The SFDR of the 64 held samples ranged from 62.9 to 85.7 dB and was under 70 dB in 9 of the 30
samples, so the configuration's own row (sfdr_mismatch_db, at least 70 dB) fails and the run ends in
SIGNOFF FAIL; it gates nothing in CI. The row has been on the pending list since that run, with its
reason, so a rerun would end in SIGNOFF OPEN; it was not rerun. The tone at fs/2, from the two paths' offset difference, set
the SFDR in 26 samples, and the image at fs/2 - fin in the other four (-74.6 dBc at worst, sample
23). The third harmonic lay between -92.9 and -89.6 dBc in every sample. The datasheet states this
beside sfdr_db, and the spur bench's image is compared with these samples' in the datasheet
(Behavioural model).

The stage-5 run of the eight-stage count's circuit, on commit 2af4457, read 62.2 to 88.3 dB with
the same shape; its figures are not used here.
