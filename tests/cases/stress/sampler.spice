* bootstrapped switch of one side, as the stress figures read it
.subckt sampler inp inn outp outn sump sumn vbot s sb se seb h hb heb vdd vss
Xboot_cap_p boot_top_p boot_bottom_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xboot_charge_p boot_top_p boot_gate_p vdd boot_top_p sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xboot_transfer_p boot_bottom_p boot_gate_p inp
+ boot_bottom_p sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinput_nmos_p top_p boot_gate_p inp boot_bottom_p sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinput_pmos_p top_p sb inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcap_p bottom_p top_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends sampler
