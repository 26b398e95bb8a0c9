CI time
=======

One ``.ci/run`` on a clean clone of this revision, beside a write-protected copy of the shared
folder, with an empty HOME and CI=true, took 7 min 13 s of wall time and 2,858 CPU-seconds
(2,813 s user, 46 s system) on the 8-core machine, timed by ``/usr/bin/time -v``. It ended with
exit 0: 77 tests passed, signoff/core.toml gave SIGNOFF PASS and both passes of
signoff/crest_hold.toml gave SIGNOFF OPEN. ngspice runs at one thread, so CPU time is what a
slower machine pays in proportion to its cores.

Each configuration and pass was then run once more, alone, in the same clone, timed by
``/usr/bin/time``:

.. list-table::
   :header-rows: 1

   * - Run
     - Wall s
     - CPU s
     - Of which faults, wall s
   * - ``signoff run signoff/core.toml`` (DRC, LVS, extraction, core_gain_db, layout fault)
     - 5.6
     - 11.5
     - 2
   * - ``signoff run signoff/crest_hold.toml`` (extracted core)
     - 223.4
     - 1,543
     - 40
   * - the same with ``-D pass=schematic`` and the core's layout blanked
     - 203.0
     - 1,416
     - 38

The rest of the 7 min 13 s is the virtual environment, pytest and the layout script. A fault reruns
only its own row at every corner, here the switches and phases benches, which cost about 200
CPU-seconds a pass (an estimate from the phases bench's 46 CPU-seconds and the switches bench's 3 at
tt, not timed apart). ``signoff run ... --only faults`` cannot time the faults alone, because it
runs the clean rows first as the faults' baseline (350 s wall, 1,532 CPU-seconds).

At 2,858 CPU-seconds the whole CI run would take about 24 minutes on two cores if both stay busy,
inside the 30 minutes that CI aims at and well inside the 120-minute limit. The crossings run (``make
crossings``, 816 CPU-seconds, doc/crossings.rst) is not part of CI.
