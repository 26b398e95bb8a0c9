crest-hold differential loop gain in hold, Tian and Middlebrook injection

.include ../spice/crest_hold.spice
.include frozen.spice

.control
op
let cm_error_mv = 1000*abs((v(outp)+v(outn))/2 - v(vcmref))
let sum_error_mv = 1000*abs((v(sump)+v(sumn))/2 - v(vbot))
print cm_error_mv sum_error_mv

* voltage injection
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
ac dec 40 1k 10g
let tv = -(v(outp) - v(outn))/(v(outf) - v(outnf))

* current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 40 1k 10g
let through = -(i(vinjp) - i(vinjn))
let ti = -through/(through + 1)

let loopgain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
write loop.raw loopgain
.endc
.end
