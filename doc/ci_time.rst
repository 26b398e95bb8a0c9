CI time
=======

One ``.ci/run`` on a clean clone of commit c13510f, beside a copy of the shared folder, with an empty
HOME, took 59 min 47 s of wall time and 21,931 CPU-seconds (21,819 s user, 112 s system) on the
8-core machine, timed by ``/usr/bin/time -v`` with nothing else running. It ended with exit 0: 279
tests passed, signoff/core.toml gave SIGNOFF PASS, the extracted pass of signoff/crest_hold.toml
SIGNOFF OPEN and its schematic pass (``--only spec``) SIGNOFF PARTIAL, with only skew_ps and
boot_forward_mv failing, which are on the pending list. An earlier run on commit d775b02, before the
decks' count lines moved into one include, gave the same figure in every row in 23,459
CPU-seconds, with four runs of the spur deck outside CI sharing the machine for its first part.
ngspice runs at one thread, so CPU time is what a slower machine pays in proportion to its cores.

This misses the stage's budget of 10,000 CPU-seconds by more than a factor of two. On a two-core
machine the run would take about 183 minutes, over the 120-minute limit. The stage-4 run took
13,012 CPU-seconds.

The wall time of each check, as signoff's own report.json of that run gives it:

.. list-table::
   :header-rows: 1

   * - Run
     - Rows, wall s
     - Faults, wall s
   * - ``signoff run signoff/core.toml``
     - 1.4 (DRC 3.3, LVS 0.7, extraction 0.7)
     - 1
   * - ``signoff run signoff/crest_hold.toml`` (extracted core)
     - 1,409
     - 849
   * - the same with ``-D pass=schematic``, the core's layout blanked and ``--only spec``
     - 1,305
     - not run

Each bench's share, as the sum over its runs of the time from a run folder's first file to its last
(a run's wall time; on 8 cores with 8 runs at once this is close to its CPU time), in the schematic
pass:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - model (core gain, loop, gain, phases, switches and ramp decks at each corner)
     - 4
     - 2,380
   * - spur (loop deck and an 8.6 us sine for each mismatch sample)
     - 30
     - 1,847
   * - offset
     - 30
     - 1,166
   * - nyquist
     - 4
     - 966
   * - phases
     - 4
     - 948
   * - wake
     - 4
     - 650
   * - startup
     - 4
     - 547
   * - gain and sine
     - 8
     - 631
   * - settle
     - 4
     - 237
   * - switches, loop, powerdown, noise and cmloop
     - 52
     - 387

That is 9,766 s for the schematic pass. The extracted pass gave the same order with 10,563 s, and
its faults rerun the switches, phases, gain and powerdown benches at four corners.

Whole-circuit runs now take about twice as long as at stage 4: the nyquist bench took 212 s at tt
here (37,114 time points, 5.7 ms a point) against 93 to 101 CPU-seconds a corner then. This stage
added the bootstrap's charge path and pump, the power-down devices and the eight-stage park count
(160 transistors) to every whole-circuit deck. The count is 160 of the whole circuit's 526
transistors, and it costs a third of each whole-circuit run: ``signoff sim signoff/crest_hold.toml
nyquist --corner tt`` alone on the machine took 213.5 CPU-seconds on commit ec4d0d8, and 142.7 on a
scratch copy with the count removed and the park held open (the same figure within 0.3 dB of
sfdr_db). The count does nothing once it has filled, so a count of fewer devices is the first
candidate (a ripple divider of three stages counts eight periods with about a third of them). The model bench also runs
the whole phases deck, with the duty-cycle and power-down runs that it does not use, and the spur
bench, which no longer runs a switches deck, still runs a loop deck and a whole-circuit sine for
each sample. The crossings run (``make crossings``, doc/crossings.rst) and ``make nyquist-mismatch``
are not part of CI.
