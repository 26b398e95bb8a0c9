CI time
=======

One ``.ci/run`` on a clean clone of commit 4aee75e, beside a copy of the shared folder, with an empty
HOME, took 30 min 23 s of wall time and 13,012 CPU-seconds (12,818 s user, 194 s system) on the
8-core machine, timed by ``/usr/bin/time -v`` with nothing else running. It ended with exit 0: 264
tests passed, signoff/core.toml gave SIGNOFF PASS and both passes of signoff/crest_hold.toml gave
SIGNOFF OPEN, with only skew_ps, boot_forward_mv and boot_overstress_mv failing, which are on the
pending list. An earlier run on commit 651fbaa, before the model's coherent record was shared by its
three users, gave the same figure in every row, in 30 min 32 s and 12,817 CPU-seconds. ngspice runs
at one thread, so CPU time is what a slower machine pays in proportion to its cores.

The wall time of each check, as signoff's own report.json of that run gives it:

.. list-table::
   :header-rows: 1

   * - Run
     - Rows, wall s
     - Faults, wall s
   * - ``signoff run signoff/core.toml`` (DRC 4.2 s, LVS and extraction 2.0 s)
     - 2.3
     - 1.8
   * - ``signoff run signoff/crest_hold.toml`` (extracted core)
     - 783.4
     - 122.6
   * - the same with ``-D pass=schematic`` and the core's layout blanked
     - 762.2
     - 120.8

The rest is the virtual environment, pytest and the layout script, under half a minute. The last run
of stage 3 took 19 min 6 s and 7,104 CPU-seconds. What this stage added, in CPU time a pass as
measured on single benches while working:

- the nyquist bench, 93 to 101 CPU-seconds a corner, so about 400 a pass;
- the switches bench's transient of the tracking switch, about 32 CPU-seconds a corner, in the rows,
  in the model bench at each corner and in every one of the spur bench's 30 samples, so about 1,100
  a pass, most of it in the spur bench;
- the bootstrap devices in every whole-circuit run, 26 devices a sampler;
- the new planted fault, which reruns the switches bench at four corners.

At 13,012 CPU-seconds the whole CI run would take about 108 minutes on two cores if both stay busy.
That is well over the 30 minutes that CI aims at on such a machine, and inside the 120-minute limit
with little room. On this 8-core machine it takes 30 minutes. The spur bench is the largest single
cost. Its samples need each path's lag only at mid scale and full scale, so a switches deck of three
levels instead of 21 would take most of its added time back. The crossings run (``make crossings``,
doc/crossings.rst) is not part of CI.
