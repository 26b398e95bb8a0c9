crest-hold common-mode loop gain through the SC-CMFB in hold

.include ../spice/crest_hold.spice
.include frozen.spice

.control
op
let cm_error_mv = 1000*abs((v(outp)+v(outn))/2 - v(vcmref))
let sum_error_mv = 1000*abs((v(sump)+v(sumn))/2 - v(vbot))
print cm_error_mv sum_error_mv

* voltage injection
alter @vcinj[acmag] = 1
ac dec 40 1k 10g
let tv = -v(vcmfb)/v(vcmg)

* current injection
alter @vcinj[acmag] = 0
alter @icinj[acmag] = 1
ac dec 40 1k 10g
let through = -i(vcinj)
let ti = -through/(through + 1)

let loopgain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
write cmloop.raw loopgain
.endc
.end
