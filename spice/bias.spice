* Cascode bias, CMFB reference and bottom-plate reference
.subckt bias ibias vbn vbnc vbp vbpc vbcm vbot pd pdb ready vdd vss

* Mirrors use the OTA's unit devices, 1.25 uA each (NMOS W=1 L=2, PMOS W=2 L=1).

* reference diode, 10 uA: eight units
* The current is set here per unit, because the unit counts of the replica and the OTA set the CM mismatch.
XMR_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR_3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR_4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR_5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR_6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR_7 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR_8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp leg, 1.25 uA
XMPN vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbn leg, 1.25 uA: kept apart from the reference, so ibias and vbn are separate nets
XMNP vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbnc leg, 1.25 uA: long narrow diode for wide-swing NMOS cascodes
* L=6 leaves the OTA's sinks about 0.1 V above Vdsat at ss_cold and ff_hot.
XMCP vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbpc leg, 1.25 uA: diode sized so the folding nodes sit about 0.3 V below vdd
* L=3 keeps vbot where the switches on it were sized (1.38 V at ss_cold).
XMQN vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQD vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* full-scale replica of one OTA half
* Its folding node is vbot, so the summing nodes track the real folding nodes. The replica sinks
* are diode-connected through its cascode, so vbcm is the gate voltage at which the OTA's sinks
* balance their leg and only random mismatch is left as CM error. Each unit's mismatch reaches that
* error amplified, because the sinks carry the difference of the sources' and the tail's currents.
* At half scale the replica held four fifths of the CM error's variance, and the loop deck's worst of
* 30 samples at tt came to 21.5 mV (sigma 4.7 mV) once the park count's removal had redrawn the
* samples. At full scale it was 8.9 mV (sigma 2.6 mV), for 5 uA more from the supply.
XRF_1 vbot vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF_2 vbot vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF_3 vbot vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF_4 vbot vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF_5 vbot vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF_6 vbot vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF_7 vbot vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF_8 vbot vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRI_1 vbot vbot rtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRI_2 vbot vbot rtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRI_3 vbot vbot rtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRI_4 vbot vbot rtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT_1 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT_2 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT_3 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT_4 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP_1 vbcm vbpc vbot vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP_2 vbcm vbpc vbot vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP_3 vbcm vbpc vbot vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP_4 vbcm vbpc vbot vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN_1 vbcm vbnc rsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN_2 vbcm vbnc rsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN_3 vbcm vbnc rsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN_4 vbcm vbnc rsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS_1 rsrc vbcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS_2 rsrc vbcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRC_1 rsrc vbcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRC_2 rsrc vbcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down pulls
* Minimum width and L=1 leak about 3 pA onto a line at ff_hot. vbot and vbcm have no pull and rest
* on their capacitors.
XPN_1 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN_2 vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP_1 vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP_2 vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release delay
* ready holds the output park closed until vbot and vbcm are back after pd falls. In power-down
* release is precharged to vdd. pd high for 3 us with vdd up is enough, the end of a 100 ns ramp
* is not. When pd falls, a sink mirrored from vbn discharges it, and ready rises once it passes the
* detector's threshold. The delay is taken from the bias, so it starts only when vbn is back, and it
* scales with the current that recharges vbot. At ss_cold vbot and vbcm were
* back about 4 us after pd fell, with the phases running and each track phase drawing the bottom
* plates' charge from vbot (wake run with the bias nets saved); with a park held for four clock
* periods the output CM rose to 1.57 V and the next hold end put vdd plus 132 mV across an input
* switch. The delay came to 12.8 us (ff_hot) to 15.0 us (ss_hot) at the four corners and 9.6 us at the
* ff_cold_1v62 crossing (wake bench).
* sink: a 28th of a unit's W/L; off in power-down with vbn at vss. At L = 8 the delay was 5.7 us at
* the ff_cold_1v62 crossing, short of the 7.75 us that the eight-stage count gave there; L = 14 gives
* 9.6 us.
XDS release vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=14 ad=0.145 as=0.145 pd=1.58 ps=1.58
* precharge: minimum, acts only in power-down and overrides the detector's feedback
XDP release pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timing capacitor, about 1.25 pF
XDC release vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* detector: long channels limit its crossover current while release passes its threshold
XDI_n ready release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDI_p ready release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback: once ready starts to rise it pulls release to vss, so ready switches once and cleanly;
* long, so the precharge still wins when pd rises
XDF release ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decoupling: vbot takes the bottom plates' charge at every sampling edge. Its capacitor doubled
* with the replica, so vbot returns after power-down no faster than it did from the half-scale one:
* the summing nodes come back only with the sampling, and a vbot that rose within 250 ns left them
* 1 V below it at the first track edge, which kicked a holding path's floating top plates to 1.86 V
* (boot_overstress_mv 288 mV at the ff_cold_1v62 crossing, wake bench).
XCB vbot vss sky130_fd_pr__cap_mim_m3_1 w=42.4 l=42.4
XCC vbcm vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends bias
