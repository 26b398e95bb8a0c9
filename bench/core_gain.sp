crest-hold core: differential DC gain with the SC-CMFB frozen in hold

.include ../spice/bias.spice
.include ../spice/core.spice

vsup vdd 0 {vdd}
iref vdd ibias 10u
vcmref vcmref 0 0.9
xbias ibias vbn vbnc vbp vbpc vbcm vbot 0 vdd ready vdd 0 bias

* phases held static, clk high: p1 on, p2 off
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vpark park 0 0
vparkb parkb 0 {vdd}

* summing nodes at vbot, differential input from vdiff
vdiff diff 0 0
esump sump vbot diff 0 0.5
esumn sumn vbot diff 0 -0.5

* CM loop closed: vcmfb drives vcmg directly
xcore sump sumn outp outn vcmfb vcmfb vcmref vbn vbnc vbp vbpc vbcm p1 p1b p2 p2b park parkb vdd 0 core

* DC fixture for C2 and C1
* It holds vcmfb at the output common mode less vcmref - vbcm, as the refreshed capacitors do in
* steady state, and senses the outputs without loading them. Two resistors from the outputs, as in
* the loop deck, would load each output with 10 Mohm and read about 7 dB low at ss_hot.
bfixture fixture 0 v=0.5*(v(outp) + v(outn)) - v(vcmref) + v(vbcm)
rfixture fixture vcmfb 10meg noisy=0

.control
op
let cm_error_mv = 1000*abs((v(outp)+v(outn))/2 - v(vcmref))
echo "cm_error_mv = $&cm_error_mv"

dc vdiff -20u 20u 40u
let vod = v(outp) - v(outn)
let gain = abs(vod[1] - vod[0])/40u
let gain_db = 20*log10(gain)
echo "gain_db = $&gain_db"
.endc
.end
