crest-hold output noise estimate, hold-phase .noise plus sampled track-phase noise

.include ../spice/crest_hold.spice
.include frozen.spice

* Differential charge on path A's sampling capacitors while it tracks, (topp - botp) - (topn - botn)
etrackp trackp 0 xsa.top_p xsa.bottom_p 1
etrack track trackp xsa.bottom_n xsa.top_n 1

* simulation temperature as a node voltage, for kT
btemperature temperature 0 v=temper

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

* sampled term
* The track-phase .noise figure reads about 7 % below kT/C, because the kit's model gives an on-switch
* too little thermal noise. The sampled term is therefore 2kT/Cs, with each Cs read from its capacitor.
let kelvin = op1.v(temperature) + 273.15
let cs_p = @c.xsa.xcap_p.c1[capacitance]
let cs_n = @c.xsa.xcap_n.c1[capacitance]
let cs_pf = 0.5e12*(cs_p + cs_n)
let noise_sampled_uvrms = 1e6*sqrt(1.380649e-23*kelvin*(1/cs_p + 1/cs_n))

let noise_hold_uvrms = 1e6*noise2.hold_rms
let noise_track_uvrms = 1e6*track_rms
let noise_uvrms = sqrt(noise_hold_uvrms^2 + noise_sampled_uvrms^2)
print cs_pf noise_hold_uvrms noise_sampled_uvrms noise_track_uvrms noise_uvrms
.endc
.end
