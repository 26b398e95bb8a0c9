CI time
=======

Each bench was run once at tt with ``signoff sim signoff/crest_hold.toml BENCH --corner tt`` on the
schematic with wire loads, timed by ``/usr/bin/time``; the offset bench was run as one nominal sample
(``--samples 0``). CPU time is user plus system time of the whole command, ngspice at one thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU s at tt
     - Runs in one pass
     - CPU s in one pass
   * - settle
     - 8.6 us from .ic
     - 21.2
     - 4 corners
     - 85
   * - gain
     - 12.6 us from .ic
     - 27.8
     - 4 corners
     - 111
   * - startup
     - 22.2 us from power-up
     - 46.3
     - 4 corners
     - 185
   * - sine
     - 28.2 us from power-up
     - 59.1
     - 4 corners
     - 236
   * - offset
     - 6.2 us from .ic
     - 16.0
     - 30 samples at tt
     - 480
   * - loop
     - .ac
     - 3.0
     - 4 corners
     - 12
   * - cmloop
     - .ac
     - 3.2
     - 4 corners
     - 13
   * - noise
     - two .noise runs
     - 5.3
     - tt at 27 and 85 C
     - 5
   * - switches
     - .ac sweep and 0.8 us
     - 3.3
     - 4 corners
     - 13
   * - phases
     - 4 us, 50 ps steps
     - 45.7
     - 4 corners
     - 183

One pass adds up to about 1,320 CPU-seconds (22 CPU-minutes). The whole-circuit transients cost
about 2.1 CPU-seconds per simulated microsecond, below the 3 that the budget assumed. A whole
``signoff run signoff/crest_hold.toml`` took 21.5 CPU-minutes and 2 min 54 s of wall time on the
8-core machine that ran it, which is about 11 minutes on two cores. Only this one pass exists so
far; the extracted pass and the faults will be added to this table when they are built.
