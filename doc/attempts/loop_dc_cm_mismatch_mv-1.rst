loop_dc_cm_mismatch_mv, attempt 1
=================================

Starting point: the OTA with a fixed half of the sinks on vbn and a CMFB half on vcmg, and a
half-scale replica of one OTA half setting vbcm. The loop bench with 30 mismatch samples at tt
(``signoff sim signoff/crest_hold.toml loop --corner tt``, schematic with wire loads) gave 33.1 mV in
its worst sample, with two of 30 over the 20 mV limit.

Change, on a copy of the project: the replica's current-setting units (folding sources, half tail,
fixed and CMFB sinks) drawn with three times their W and L, nine times the area at the same current.

Figure: the replica no longer mirrored the OTA. vbcm collapsed and the DC output common mode sat
over 700 mV from vcmref in every sample, because the kit's threshold depends on the channel length.
The change was dropped.
