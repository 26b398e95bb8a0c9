crest-hold output noise estimate, hold-phase .noise plus sampled track-phase noise

.include ../spice/crest_hold.spice
.include frozen.spice

* Differential charge on path A's sampling capacitors while it tracks, (topp - botp) - (topn - botn)
etrackp trackp 0 xsa.top_p xsa.bottom_p 1
etrack track trackp xsa.bottom_n xsa.top_n 1

.control
op
let cm_error_mv = 1000*abs((v(outp)+v(outn))/2 - v(vcmref))
print cm_error_mv

alter @vinp[acmag] = 1

* hold phase: path B flipped around the OTA, noise at the SAR's input
noise v(outf, outnf) vinp dec 20 1k 10g
let hold_rms = onoise_total
setplot op1

* track phase: path A's sampled noise is the whole noise across its capacitors
noise v(track) vinp dec 20 1k 10g
let track_rms = onoise_total

let noise_hold_uvrms = 1e6*noise2.hold_rms
let noise_track_uvrms = 1e6*track_rms
let noise_uvrms = sqrt(noise_hold_uvrms^2 + noise_track_uvrms^2)
print noise_hold_uvrms noise_track_uvrms noise_uvrms
.endc
.end
