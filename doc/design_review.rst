Design review
=============

The plan was reviewed before design work by reading and calculation. Each finding below is a case
that failed in the plan, with the fix that the design carries and the run in this project that now
covers it. Figures are from ``signoff run signoff/crest_hold.toml`` on the schematic with wire loads,
at tt unless a corner is named.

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
     - cmloop bench; the extracted pass is not built yet
   * - 7
     - Kind models has no DRC, LVS or extraction check, and a drawn block loses its wire loads, so
       the schematic pass would judge gain and noise without them.
     - serious
     - Wire loads are added by a script into build/wired/, which the listed schematics use.
       The drawn core gets a configuration of kind analog.
     - wired schematics in every bench; the core's analog configuration is not built yet
   * - 8
     - The frozen decks put 0 V across Cs, so the summing nodes sat at 0.9 V instead of vbot. At
       ss_cold both halves of the hold switch to the summing node are then off and the input pair's
       tail loses 0.42 V, while the output CM check still passes.
     - serious
     - The Cs fixture carries vcmref - vbot (output to summing node). The decks also print the
       summing nodes' DC level against vbot, which must be within 20 mV.
     - loop_dc_sum_mv and cmloop_dc_sum_mv rows (0.07 mV at tt)

Checked and found sound in the review: the power arithmetic, sampled noise (99 uV at 85 C), gain
error at 60 dB (0.12 %), loop bandwidth (about 16 MHz), the folding-node pole (about 250 MHz), the
skew spur (-77 dBc at 50 ps), the phase sequence, the CM loop's sign from a discharged start, and
hold leakage.
