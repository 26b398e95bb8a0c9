CI time
=======

The last ``.ci/run``, on a clean clone of commit 4399a6b beside a copy of the shared folder with an
empty HOME, took 17 min 40 s of wall time and 7,559 CPU-seconds (7,439 s user, 120 s system) on the
8-core machine and exited 0 with the same rows failing and every row value the same as the run on
commit 3c6daec below (its tables regenerated from that run left the committed ones unchanged).
4399a6b differs from 3c6daec in documents and comments alone, so the drop in CPU time is the
machine's and not the design's. ``make setup sim`` exited 0 on the same clone.

One ``.ci/run`` on a clean clone of commit 3c6daec, beside a copy of the shared folder, with an empty
HOME, took 21 min 53 s of wall time and 9,297 CPU-seconds (9,230 s user, 66 s system) on the
8-core machine, timed by ``/usr/bin/time -v`` with nothing else running. It ended with exit 0: 280
tests passed, signoff/core.toml gave SIGNOFF PASS, the extracted pass of signoff/crest_hold.toml
SIGNOFF OPEN and its schematic pass (``--only spec``) SIGNOFF PARTIAL, with only skew_ps and
boot_forward_mv failing, which are on the pending list. ngspice runs at one thread, so CPU time is
what a slower machine pays in proportion to its cores: about 77 minutes on two cores, within the
120-minute limit. ``make setup sim`` then exited 0 on the same clone with an empty HOME. Every row
value of both passes and of signoff/core.toml was the same as in the run on commit 12f525d, from
which the README's tables come; 3c6daec differs from it only in the phases deck's save list, one
comment and the pending list. That run took 9,339 CPU-seconds.

That meets the stage's budget of 10,000 CPU-seconds, with 7.0 % to spare. The run on
commit 54a7cb0 (before the longer release sink, the larger vbot capacitor and the wake deck's second
pd edge) took 9,536 CPU-seconds; the one on commit b9649f3 (the park count replaced and the
full-scale replica, without the solver change and the two trims below) 11,893, and the stage-5 run
on commit c13510f 21,931.

The wall time of each check, as signoff's own report.json of the run on 3c6daec gives it:

.. list-table::
   :header-rows: 1

   * - Run
     - Rows, wall s
     - Faults, wall s
   * - ``signoff run signoff/core.toml``
     - 2 (DRC 3, LVS 1, extraction 1)
     - 1
   * - ``signoff run signoff/crest_hold.toml`` (extracted core)
     - 588
     - 196
   * - the same with ``-D pass=schematic``, the core's layout blanked and ``--only spec``
     - 505
     - not run

Each bench's share, as the sum over its runs of the time from a run folder's first file to its last
(a run's wall time; on 8 cores with 8 runs at once this is close to its CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a pass
     - Extracted pass, s
     - Schematic pass, s
   * - spur (loop deck and a 9.2 us sine for each mismatch sample)
     - 30
     - 1,039
     - 861
   * - model (core gain, loop, gain, phases, switches and ramp decks at each corner)
     - 4
     - 954
     - 858
   * - nyquist
     - 4
     - 492
     - 403
   * - offset
     - 30
     - 442
     - 381
   * - wake
     - 4
     - 399
     - 325
   * - startup
     - 4
     - 289
     - 243
   * - phases
     - 4
     - 197
     - 192
   * - switches
     - 4
     - 172
     - 168
   * - gain
     - 4
     - 170
     - 145
   * - sine
     - 4
     - 158
     - 136
   * - settle
     - 4
     - 127
     - 108
   * - loop, noise, powerdown and cmloop
     - 48
     - 160
     - 118
   * - all benches
     -
     - 4,600
     - 3,939

The five planted faults of the extracted pass rerun the switches bench twice and the phases, gain
and powerdown benches once, at four corners each, 1,295 s more by the same count. These spans add
up to 9,834 s against the 9,297 CPU-seconds measured, because a run folder's span also holds the
time its run waited for the machine. The extracted core's wiring capacitance makes the extracted
pass about a fifth slower than the schematic pass.

What brought the run from 21,931 to 9,297 CPU-seconds, in the order it was done:

- The park count, eight master-slave stages and 160 of the circuit's 526 transistors, went. A
  delay in the bias network, seven devices, releases the output park instead (datasheet, Bias).
  Every whole-circuit run lost about a third of its time: ``signoff sim signoff/crest_hold.toml
  nyquist --corner tt`` took 213.5 CPU-seconds with the count and 136 without it, with the same
  sfdr_db.
- The phases deck lost its power-down run, which the powerdown bench covers on the whole circuit,
  and the model bench turns off the deck's duty-cycle cases, which it does not read. The phases
  deck reads its figures from 1 us to 3 us instead of 2 us to 4 us, with the same figures at tt
  (50 CPU-seconds against 62).
- The offset deck warms up for two periods instead of four (4.2 us against 6.2 us). Each path's mean
  of its two holds from 2 us on lies within 8 uV of its mean from 4 us on, and the path offset within
  4.2 uV, over the 30 samples at tt of the run on commit c13510f.
- The whole-circuit decks use the KLU solver (bench/stimulus.spice). Run side by side on one
  nyquist deck at tt, it took 117 CPU-seconds against 147 for the default solver, with sfdr_db
  90.68 against 90.52 dB; in CI the whole-circuit benches ran 12 to 16 % faster by the table above
  against the run on b9649f3. The noise deck, whose ``.noise`` KLU breaks, keeps the default solver.
- The spur bench's sine became the nyquist bench's tone with six held samples a path after three
  warm-up periods (9.2 us), where it had been a 750 kHz tone with four samples a path after four
  (8.6 us); the change was made to mend its figure (design failures, Spur bench against the held
  samples), and the sample count was chosen for time.

A step limit of 5 ns in place of 2 ns in the nyquist deck saved 18 % at tt and moved its second
harmonic from -126.8 to -120.1 dBc and its image from -96.8 to -95.9 dBc; it was not adopted.
The crossings run (``make crossings``, doc/crossings.rst) and ``make nyquist-mismatch`` are not part
of CI.
