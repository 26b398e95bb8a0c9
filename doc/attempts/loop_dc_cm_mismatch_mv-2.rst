loop_dc_cm_mismatch_mv, attempt 2
=================================

Change, on a copy of the project, as a measurement and not as a candidate: the replica built four
times over in units identical to the OTA's (its current rises by 30 uA), and vbcm and vcmfb printed in
every sample of the loop bench at tt.

Figure: the spread (one sigma) of vcmfb - vbcm fell from 11.5 mV to 7.3 mV and the worst of 30
samples from 33.1 to 15.7 mV. The split agrees with the device count: the half-scale replica made
about four fifths of the variance and the OTA one fifth. The extra 30 uA (54 uW) breaks the power
limit, so the change was not kept.
