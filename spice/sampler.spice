* sampler
.subckt sampler inp inn outp outn sump sumn vbot s sb se seb h hb heb vdd vss

* sampling capacitors
* The path's bottom-plate node becomes the summing node in hold, so it takes the MIM top plate
* (c0). The metal3 bottom plate (c1) has the larger parasitic to the substrate and goes on the
* signal node, which is always driven by the input or the OTA.
* 1.02 pF (1.14 pF at high cap), above the 1 pF floor for kT/C
Xcap_p bottom_p top_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcap_n bottom_n top_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* input switches
* 1.8 kohm at ss_cold, worst near 0.93 V where both halves are weak. 5 um lvt fingers conduct best per um
Xinput_nmos_p top_p s inp vss sky130_fd_pr__nfet_01v8_lvt w=65 l=0.15 nf=13 ad=10.15 as=10.15 pd=74.06 ps=74.06
* 0.55 um fingers have the lowest PMOS threshold
Xinput_pmos_p top_p sb inp vdd sky130_fd_pr__pfet_01v8 w=121 l=0.15 nf=220 ad=17.55 as=17.7 pd=184.8 ps=186.5
* as the p side
Xinput_nmos_n top_n s inn vss sky130_fd_pr__nfet_01v8_lvt w=65 l=0.15 nf=13 ad=10.15 as=10.15 pd=74.06 ps=74.06
* as the p side
Xinput_pmos_n top_n sb inn vdd sky130_fd_pr__pfet_01v8 w=121 l=0.15 nf=220 ad=17.55 as=17.7 pd=184.8 ps=186.5

* bottom-plate switches
* An NMOS half would see 0.3 V of gate drive at vbot and conduct nothing, so these are PMOS alone.
* 1.4 kohm at ss_cold, well inside 5 kohm, because this switch is in series with the input switch
* while tracking and the two set the tracking lag together. Inner strips on the plate
Xbottom_p bottom_p seb vbot vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
* two of the switch's four fingers, gated by the complement
Xbottom_dummy_p bottom_p se bottom_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* as the p side
Xbottom_n bottom_n seb vbot vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
* as the p side
Xbottom_dummy_n bottom_n se bottom_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* hold switches to the outputs
* 4.5 kohm at ss_cold with the finger widths of the input switch
Xhold_top_nmos_p top_p h outp vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* as the NMOS half
Xhold_top_pmos_p top_p hb outp vdd sky130_fd_pr__pfet_01v8 w=49.5 l=0.15 nf=90 ad=7.178 as=7.337 pd=75.6 ps=77.28
* as the p side
Xhold_top_nmos_n top_n h outn vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* as the p side
Xhold_top_pmos_n top_n hb outn vdd sky130_fd_pr__pfet_01v8 w=49.5 l=0.15 nf=90 ad=7.178 as=7.337 pd=75.6 ps=77.28

* hold switches to the summing nodes
* Gated by the early complement of the hold phase, so each opens before the top-plate gate. The top
* gate's level-dependent charge then lands on the floating bottom plate, which is reset to vbot in the
* next track phase, and never on the summing node that the other path inherits.
* PMOS alone as above, 4.2 kohm at ss_cold at vbot - 50 mV. Inner strip on the summing node
Xhold_bottom_p sump heb bottom_p vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
* as the p side
Xhold_bottom_n sumn heb bottom_n vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16

.ends sampler
