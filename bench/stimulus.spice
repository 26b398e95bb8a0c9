* Bench sources and loads shared by the transient decks

* KLU solves the whole circuit about a fifth faster than the default solver: the nyquist deck at tt
* took 129 CPU-seconds against 164 (run side by side), with sfdr_db at 90.68 against 90.52 dB and the
* image at -96.55 against -96.78 dBc. The noise deck, whose .noise KLU breaks, does not include this.
.options klu

* Vcmref and clock behind their source resistances
vcmref vcmref_src 0 0.9
rcmref vcmref_src vcmref 200
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clk_src clk 100

* power-down, a CMOS level from the system, high for off
rpd pd_src pd 100

* input sources behind 200 ohm per side
rinp inp_src inp 200
rinn inn_src inn 200

* SAR capacitor DAC stand-in, 1 pF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

xdut vdd 0 inp inn outp outn clk ibias vcmref pd crest_hold
