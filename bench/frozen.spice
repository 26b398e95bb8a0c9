* Hold phase frozen for small-signal decks: clk held high, so p1 is on, path A tracks and path B holds

vsup vdd 0 {vdd}
iref vdd ibias 10u
vcmref vcmref_src 0 0.9
rcmref vcmref_src vcmref 200
vclk clk_src 0 {vdd}
rclk clk_src clk 100
vpd pd 0 0
vinp inp_src 0 0.9
rinp inp_src inp 200
vinn inn_src 0 0.9
rinn inn_src inn 200

xbias ibias vbn vbnc vbp vbpc vbcm vbot pd pdb ready vdd 0 bias
xphases clk pd pdb ready p1 p1b p2 p2b p1e p1eb p2e p2eb park parkb vdd 0 phases
xcore sump sumn outp outn vcmfb vcmg vcmref vbn vbnc vbp vbpc vbcm p1 p1b p2 p2b park parkb vdd 0 core
* The output park is open: with pd low the release delay's sink holds its capacitor at vss at the
* operating point, as it stands once the delay has run out after pd falls.
xsa inp inn outf outnf sump sumn vbot p1 p1b p1e p1eb p2 p2b p2eb vdd 0 sampler
xsb inp inn outf outnf sump sumn vbot p2 p2b p2e p2eb p1 p1b p1eb vdd 0 sampler
xloadp outf 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outnf 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* differential loop break between the OTA outputs and the samplers, idle unless a deck sets its AC values
vinjp outf outp dc 0 ac 0
vinjn outnf outn dc 0 ac 0
iinjp 0 outf dc 0 ac 0
iinjn 0 outnf dc 0 ac 0

* common-mode loop break: vcmfb returns the loop, vcmg carries it on
vcinj vcmg vcmfb dc 0 ac 0
icinj 0 vcmg dc 0 ac 0

* DC fixtures across the capacitors that the switched circuit keeps charged
* Each is a noiseless resistor in series with the capacitor's steady voltage, so both loops close at DC as in
* the switched circuit. Cs of the holding path keeps vcmref - vbot, C2 and C1 keep vcmref - vbcm.
* 10 Mohm, not 1 Gohm: the simulator's junction gmin drains a few pA from vcmfb and the summing nodes,
* which across 1 Gohm moved the DC point by 6 to 8 mV. The fixture's corner is still 16 kHz, far below crossover.
rfsp outf fsp 10meg noisy=0
efsp fsp sump vcmref vbot 1
rfsn outnf fsn 10meg noisy=0
efsn fsn sumn vcmref vbot 1
rfcp outp fcp 10meg noisy=0
efcp fcp vcmfb vcmref vbcm 1
rfcn outn fcn 10meg noisy=0
efcn fcn vcmfb vcmref vbcm 1
