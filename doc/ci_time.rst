CI time
=======

One ``.ci/run`` on a clean clone of commit f987874, beside a write-protected copy of the shared
folder, with an empty HOME, took 21 min 36 s of wall time and 7,473 CPU-seconds (7,365 s user, 108 s
system) on the 8-core machine, timed by ``/usr/bin/time -v``. Nothing else ran on the machine at the
time. It ended with exit 0: 188 tests passed, signoff/core.toml gave SIGNOFF PASS and both passes of
signoff/crest_hold.toml gave SIGNOFF OPEN, with only skew_ps failing, which is on the pending list.
ngspice runs at one thread, so CPU time is what a slower machine pays in proportion to its cores.

The wall time of each check, as signoff's own report.json of that run gives it:

.. list-table::
   :header-rows: 1

   * - Run
     - Rows, wall s
     - Faults, wall s
   * - ``signoff run signoff/core.toml`` (DRC 6.2 s, LVS and extraction 2.2 s)
     - 2.3
     - 3.0
   * - ``signoff run signoff/crest_hold.toml`` (extracted core)
     - 484.3
     - 172.7
   * - the same with ``-D pass=schematic`` and the core's layout blanked
     - 408.5
     - 191.6

The rest is the virtual environment, pytest and the layout script, under half a minute. The first
stage-2 run took 7 min 13 s and 2,858 CPU-seconds. What this stage added, in CPU time a pass as
measured on single benches while working:

- the model bench, about 230 CPU-seconds a corner (its ramp 79 s, the gain deck 30 s, the phases deck
  37 s, the loop and core decks a few seconds), so about 920 a pass;
- the spur bench, 22 to 38 CPU-seconds for each of its 30 samples, about 750 a pass;
- the phases bench's two duty-cycle cases, which made it about 85 CPU-seconds a corner instead of 36
  in this run, in the rows and again in the phase generator's planted fault. A 200 ps step limit in
  those cases, set after this run, brings it to about 55;
- the new planted fault, which reruns the gain bench at four corners.

A second ``.ci/run`` on a clean clone of commit 2f59ae3, with that step limit and only documents
changed besides, took 19 min 6 s of wall time and 7,104 CPU-seconds (6,996 s user, 108 s system),
with the same verdicts and every figure in spec/values.csv of the three runs unchanged.

At 7,473 CPU-seconds the whole CI run would take about 62 minutes on two cores if both stay busy. That
is over the 30 minutes that CI aims at on such a machine, and inside the 120-minute limit. On this
8-core machine it takes 22 minutes. The crossings run (``make crossings``, 1,060 CPU-seconds,
doc/crossings.rst) is not part of CI.
