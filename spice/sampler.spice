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
* The NMOS half is bootstrapped, so its Ron barely moves with the level and the tracking lag stays
* put (0.3 to 1.5 ps of Cs times the Ron spread over 0.65 to 1.15 V in the switches bench). It and
* every NMOS on the lower plate sit in an isolated p-well inside a deep n-well at vdd, with the
* well tied to the lower plate: vss in hold, the input while tracking. The well to deep n-well
* junction is left out of the netlist, because the kit's parasitic diode for it
* (sky130_fd_pr__model__parasitic__diode_pw2dn) stopped a copy of the switches bench with
* "timestep too small" at tt and ss_cold. The junction is reverse biased by vdd less the input, at
* least 0.47 V, so it only adds capacitance. The cascode's own well is left out for the same reason.
* 10 um in 5 um lvt fingers: 73 to 109 ohm at the corners, far inside 2 kohm, and a small gate to boost
Xinput_nmos_p top_p boot_gate_p inp boot_lower_p sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Conducts only near the top of the range, so it adds to the spread. 2.2 um keeps its share near 0.3 ps
Xinput_pmos_p top_p sb inp vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=4 ad=0.319 as=0.4785 pd=3.36 ps=5.04

* bootstrap, p side
* 0.52 pF against about 37 fF on the gate and upper plate (switch 18, cascode 5, join 4, charge device
* 2, wiring and the rest 8), so the gate sits 0.93 vdd above the input at tt
Xboot_cap_p boot_upper_p boot_lower_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Refills the capacitor in hold. An NMOS with its drain on vdd, so that no junction of the bootstrap
* has its p side on vdd and the supply ramp can forward-bias none of them: the upper plate and the
* tub stay near vss until devices conduct. Its gate is pumped 0.6 to 0.8 vdd above vdd in hold.
* 1 um refills the 6 % that the gate takes within 20 ns at ss_cold
Xboot_charge_p vdd boot_pump_gate_p boot_upper_p boot_tub_p sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Ties the charge tub to the upper plate in hold, so the pumped gate stays within vdd of the body.
* While tracking the tub floats near vdd, where the hold left it, and the upper plate stays within
* vdd of it. Minimum
Xboot_tub_p boot_upper_p boot_pump_gate_p boot_tub_p boot_tub_p sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* About 20 fF, so the tub stays near vss while vdd ramps, against the drain junctions on vdd
Xboot_tub_cap_p boot_tub_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* pump
* 41 fF, so the pumped gate moves by 0.92 of the drive's swing
Xboot_pump_cap_p boot_pump_gate_p boot_pump_p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* About 20 fF on the drive. Without it the rise of s kicked the drive 0.16 V above vdd through the
* pull-up's gate.
Xboot_pump_load_p boot_pump_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* The drive rises over a few ns, so the lower plate is back on vss before the gate lifts. A faster lift
* would drain the upper plate into vdd while it still sits at the input plus vdd, and then leave the
* pumped gate more than vdd above it.
Xboot_pump_up_p boot_pump_p s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* falls at once, ahead of the upper plate's rise
Xboot_pump_down_p boot_pump_p s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Holds the pumped gate a threshold below vdd while tracking and from power-up on. Its tub is the
* drive, which never rises above the pumped gate. In the charge tub, the first fall of the drive after
* a long hold, which takes the gate far below the upper plate, forward-biased its source by 0.7 V.
Xboot_floor_p vdd vdd boot_pump_gate_p boot_pump_p sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Narrow, so the gate charges over about 1 ns. A faster rush pulled the lower plate below vss.
Xboot_transfer_p boot_gate_p boot_enable_p boot_upper_p boot_upper_p sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* transfer off in hold, minimum to keep the kick from s small
Xboot_enable_up_p boot_enable_p s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the transfer on while tracking, minimum
Xboot_enable_down_p boot_enable_p boot_gate_p boot_lower_p boot_lower_p sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Starts the transfer before the gate is up. Narrow, because s kicked the enable node above vdd
* through the overlap of wider ones
Xboot_enable_start_p boot_enable_p s boot_lower_p boot_lower_p sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* Joins the lower plate to the input. 2 um settles the plate and the well in well under 1 ns
Xboot_join_p inp boot_gate_p boot_lower_p boot_lower_p sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Starts the lower plate down with sb, ahead of the reset. Waiting for the inverter left the upper
* plate at the input plus vdd while the gate was already near vss, 0.4 V beyond vdd across the
* transfer device at ss_cold. Minimum, because the join device is still on for an instant.
Xboot_reset_early_p boot_lower_p sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Lower plate to vss. Its gate comes from the cascode's source through an inverter, so it lets go
* only once the gate has risen, and takes hold only once the gate has fallen. 1.5 um holds the plate
* within 10 mV of vss against the gate's charge, and is still slow against the charge device.
Xboot_reset_p boot_lower_p boot_clear_p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Inverter from the cascode's source. 1 um, stiff enough that the lower plate's swing does not
* kick its output past the rails through the reset device's overlap
Xboot_clear_up_p boot_clear_p boot_mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboot_clear_down_p boot_clear_p boot_mid_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cascode of the gate's pull-down, in a p-well of its own tied to its source. lvt and wide, so its
* source falls slowly enough at the start of the hold that its drain never sits more than vdd above it
Xboot_cascode_p boot_gate_p vdd boot_mid_p boot_mid_p sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Pulls the gate below the input within 0.5 ns of s falling. Long, for the same reason as the cascode
Xboot_pulldown_p boot_mid_p sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Keeps the cascode's source at vdd while tracking. Long and weak, so the pull-down wins at once
Xboot_keep_p boot_mid_p boot_clear_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n side, as the p side
Xinput_nmos_n top_n boot_gate_n inn boot_lower_n sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xinput_pmos_n top_n sb inn vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=4 ad=0.319 as=0.4785 pd=3.36 ps=5.04
Xboot_cap_n boot_upper_n boot_lower_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xboot_charge_n vdd boot_pump_gate_n boot_upper_n boot_tub_n sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboot_tub_n boot_upper_n boot_pump_gate_n boot_tub_n boot_tub_n sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboot_tub_cap_n boot_tub_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xboot_pump_cap_n boot_pump_gate_n boot_pump_n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xboot_pump_load_n boot_pump_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xboot_pump_up_n boot_pump_n s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboot_pump_down_n boot_pump_n s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboot_floor_n vdd vdd boot_pump_gate_n boot_pump_n sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboot_transfer_n boot_gate_n boot_enable_n boot_upper_n boot_upper_n sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xboot_enable_up_n boot_enable_n s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboot_enable_down_n boot_enable_n boot_gate_n boot_lower_n boot_lower_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboot_enable_start_n boot_enable_n s boot_lower_n boot_lower_n sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xboot_join_n inn boot_gate_n boot_lower_n boot_lower_n sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xboot_reset_early_n boot_lower_n sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboot_reset_n boot_lower_n boot_clear_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xboot_clear_up_n boot_clear_n boot_mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboot_clear_down_n boot_clear_n boot_mid_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboot_cascode_n boot_gate_n vdd boot_mid_n boot_mid_n sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xboot_pulldown_n boot_mid_n sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xboot_keep_n boot_mid_n boot_clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bottom-plate switches
* An NMOS half would see 0.3 V of gate drive at vbot and conduct nothing, so these are PMOS alone.
* They and the summing-node switches are 0.25 um long, because at the start of a hold after a large
* step the summing node is kicked up to vdd, and minimum-length devices with their gates at vdd then
* leaked charge off the holding Cs in deep subthreshold (a third harmonic of -77 dBc near fs/2 at
* ff_hot, -104 dBc at 0.25 um). The widths grow with the length, so Ron stays where it was.
* 1.7 kohm at ss_cold, well inside 5 kohm, because this switch is in series with the input switch
* while tracking and the two set the tracking lag together. Inner strips on the plate
Xbottom_p bottom_p seb vbot vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=4 ad=1.45 as=2.175 pd=11.93 ps=17.9
* two of the switch's four fingers, gated by the complement
Xbottom_dummy_p bottom_p se bottom_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=2 ad=0.725 as=1.45 pd=5.97 ps=11.93
* as the p side
Xbottom_n bottom_n seb vbot vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=4 ad=1.45 as=2.175 pd=11.93 ps=17.9
* as the p side
Xbottom_dummy_n bottom_n se bottom_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=2 ad=0.725 as=1.45 pd=5.97 ps=11.93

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
* PMOS alone and 0.25 um long as above. At 4.2 um it read 5.3 kohm at ss_cold at vbot - 50 mV, over
* the 5 kohm row, because the longer channel's threshold is higher; 6 um gives 3.9 kohm.
* Inner strip on the summing node
Xhold_bottom_p sump heb bottom_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=2 ad=0.87 as=1.74 pd=6.97 ps=13.94
* as the p side
Xhold_bottom_n sumn heb bottom_n vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=2 ad=0.87 as=1.74 pd=6.97 ps=13.94

.ends sampler
