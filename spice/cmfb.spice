* cmfb
.subckt cmfb outp outn vcmfb vcmref vbcm p1 p1b p2 p2b park parkb vdd vss

* capacitor array
* Pair A is outermost and pair B inside it, each mirrored about the sense pair for the
* common-centroid array. Every MIM has its metal3 bottom plate (c1) on the driven output side and
* its top plate (c0) on the vbcm/vcmfb side, which keeps substrate coupling off vcmfb.
* 99 fF units
Xrefresh_a_p refresh_a_gate_p refresh_a_out_p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xrefresh_b_p refresh_b_gate_p refresh_b_out_p sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xsense_p vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xsense_n vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xrefresh_b_n refresh_b_gate_n refresh_b_out_n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xrefresh_a_n refresh_a_gate_n refresh_a_out_n sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* pair A, p side: charge in p1, share in p2
* 63 kohm at ss_cold, worst near 0.95 V where the lvt half is nearly off. A 5 um finger conducts best per um
Xa_vcmref_nmos_p refresh_a_out_p p1 vcmref vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 0.55 um fingers have the lowest PMOS threshold
Xa_vcmref_pmos_p refresh_a_out_p p1b vcmref vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=4 ad=0.319 as=0.4785 pd=3.36 ps=5.04
* as the vcmref gate
Xa_output_nmos_p refresh_a_out_p p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* as the vcmref gate
Xa_output_pmos_p refresh_a_out_p p2b outp vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=4 ad=0.319 as=0.4785 pd=3.36 ps=5.04
* 37 kohm at 0.8 V at ss_cold. Two minimum fingers, so that one finger is an exact half-size dummy
Xa_vbcm_p refresh_a_gate_p p1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* as the vbcm switch, but inner strip on the plate and outer strips on vcmfb
Xa_vcmfb_p vcmfb p2 refresh_a_gate_p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.1218 pd=2.84 ps=1.42
* one finger of the switch, gated by the complement
Xa_vcmfb_dummy_p vcmfb p2b vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair B, p side: charge in p2, share in p1
* as pair A
Xb_vcmref_nmos_p refresh_b_out_p p2 vcmref vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* as pair A
Xb_vcmref_pmos_p refresh_b_out_p p2b vcmref vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=4 ad=0.319 as=0.4785 pd=3.36 ps=5.04
* as pair A
Xb_output_nmos_p refresh_b_out_p p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* as pair A
Xb_output_pmos_p refresh_b_out_p p1b outp vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=4 ad=0.319 as=0.4785 pd=3.36 ps=5.04
* as pair A
Xb_vbcm_p refresh_b_gate_p p2 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* as pair A
Xb_vcmfb_p vcmfb p1 refresh_b_gate_p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.1218 pd=2.84 ps=1.42
* as pair A
Xb_vcmfb_dummy_p vcmfb p1b vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair B, n side
* as the p side
Xb_vcmref_nmos_n refresh_b_out_n p2 vcmref vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* as the p side
Xb_vcmref_pmos_n refresh_b_out_n p2b vcmref vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=4 ad=0.319 as=0.4785 pd=3.36 ps=5.04
* as the p side
Xb_output_nmos_n refresh_b_out_n p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* as the p side
Xb_output_pmos_n refresh_b_out_n p1b outn vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=4 ad=0.319 as=0.4785 pd=3.36 ps=5.04
* as the p side
Xb_vbcm_n refresh_b_gate_n p2 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* as the p side
Xb_vcmfb_n vcmfb p1 refresh_b_gate_n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.1218 pd=2.84 ps=1.42
* as the p side
Xb_vcmfb_dummy_n vcmfb p1b vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair A, n side
* as the p side
Xa_vcmref_nmos_n refresh_a_out_n p1 vcmref vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* as the p side
Xa_vcmref_pmos_n refresh_a_out_n p1b vcmref vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=4 ad=0.319 as=0.4785 pd=3.36 ps=5.04
* as the p side
Xa_output_nmos_n refresh_a_out_n p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* as the p side
Xa_output_pmos_n refresh_a_out_n p2b outn vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=4 ad=0.319 as=0.4785 pd=3.36 ps=5.04
* as the p side
Xa_vbcm_n refresh_a_gate_n p1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* as the p side
Xa_vcmfb_n vcmfb p2 refresh_a_gate_n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.1218 pd=2.84 ps=1.42
* as the p side
Xa_vcmfb_dummy_n vcmfb p2b vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output park
* Closed in power-down and for the first clock periods after it, so the outputs wake at vcmref.
* 46 kohm at ss_cold near 0.95 V, its worst level. Against the fully steered OTA and the CMFB still
* settling after a wake, that held both outputs within 0.88 to 1.15 V at ss_cold with a full-scale
* input. Off, both gates sit 0.45 V or more beyond their sources, so only junctions leak. 4 um fingers
* keep the lvt half out of the 2 um bins that misbehave at ff_hot.
Xpark_nmos_p outp park vcmref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 0.55 um fingers have the lowest pfet threshold
Xpark_pmos_p outp parkb vcmref vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 nf=6 ad=0.4785 as=0.638 pd=5.04 ps=6.72
* as the p side
Xpark_nmos_n outn park vcmref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* as the p side
Xpark_pmos_n outn parkb vcmref vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 nf=6 ad=0.4785 as=0.638 pd=5.04 ps=6.72

.ends cmfb
