loop_dc_cm_mismatch_mv, attempt 3
=================================

Change: every sink unit of the OTA (four a side) and both replica sinks take the CMFB gate, so the
folding-current errors meet twice the gm. No device changed size and the supply current did not move.

Figure: on a copy at tt the spread of vcmfb - vbcm fell to 5.6 mV and the worst of 30 samples to
16.3 mV, met. The CM loop's phase margin stayed at 86.9 to 89.4 degrees at tt, ss_cold and ff_hot.
In the sign-off runs of this commit the row reads 16.3 mV on the schematic and 12.9 mV on the
extracted core (``signoff run signoff/crest_hold.toml``, with and without ``-D pass=schematic``),
and it is met at the five crossings too (doc/crossings.rst). The change was kept.
