* Non-overlapping four-phase clock generator
.subckt phases clk pd pdb ready p1 p1b p2 p2b p1e p1eb p2e p2eb park parkb vdd vss

* input buffer
* Eight narrow pairs in parallel. At 0.42 um the threshold stays within 50 mV of vdd/2
* at every corner, and eight copies cut its mismatch, which the 1 ns clock edge turns
* into path skew (about 1 ps per mV).
Xinput0_n clk_buffer_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput1_n clk_buffer_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput2_n clk_buffer_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput3_n clk_buffer_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput4_n clk_buffer_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput5_n clk_buffer_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput6_n clk_buffer_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput7_n clk_buffer_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.15 against 0.42 puts the threshold at 0.9 V at tt
Xinput0_p clk_buffer_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
Xinput1_p clk_buffer_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
Xinput2_p clk_buffer_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
Xinput3_p clk_buffer_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
Xinput4_p clk_buffer_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
Xinput5_p clk_buffer_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
Xinput6_p clk_buffer_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
Xinput7_p clk_buffer_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88

* restoring inverter
* minimum, drives only the split
Xrestore_n clk_buffer clk_buffer_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rise and fall about equal
Xrestore_p clk_buffer clk_buffer_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* balanced split
* minimum, its fall only releases the phase 1 NOR
Xsplit_n clk_split_b clk_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.7 slows the clk_split_b rise to the pass gate delay, trimmed for zero skew at tt
Xsplit_p clk_split_b clk_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* always-on pass gate, 0.6 each matches the inverter above
Xsplit_pass_n clk_split vdd clk_buffer vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xsplit_pass_p clk_split vss clk_buffer vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* cross-coupled NOR pair
* The clock nfet pulls the NOR down at the sampling edge, minimum width for a light load.
Xnor1_clock_n nor1 clk_split_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor2_clock_n nor2 clk_split vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback nfet, minimum
Xnor1_feedback_n nor1 feedback2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnor2_feedback_n nor2 feedback1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pfets, 1 um each, rise only sets part of the gap
Xnor1_clock_p nor1 clk_split_b stack1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnor2_clock_p nor2 clk_split stack2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnor1_feedback_p stack1 feedback2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnor2_feedback_p stack2 feedback1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR buffer
* minimum, isolates the NOR from the taps
Xtap1_n tap1 nor1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtap2_n tap2 nor2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rise and fall about equal
Xtap1_p tap1 nor1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtap2_p tap2 nor2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* early taps
* The early phases rise about 2 ns ahead of their main phases, but still at least
* 0.7 ns after the other main phase has fallen.
* inverter to the p1eb and p2eb drivers, minimum
Xearly1_n drive_p1eb tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xearly2_n drive_p2eb tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rise and fall about equal
Xearly1_p drive_p1eb tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xearly2_p drive_p2eb tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* always-on pass gate to the p1e and p2e drivers, matches the inverter delay
Xearly1_pass_n drive_p1e vdd tap1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xearly2_pass_n drive_p2e vdd tap2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xearly1_pass_p drive_p1e vss tap1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xearly2_pass_p drive_p2e vss tap2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* early drivers
* p1e and p2e: 10 um of nfet gate and 10 fF, 0.2 ns edges
Xp1e_n p1e drive_p1e vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xp2e_n p2e drive_p2e vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xp1e_p p1e drive_p1e vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp2e_p p2e drive_p2e vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* p1eb and p2eb: 20 um of pfet gate and 10 fF, 0.2 ns edges
Xp1eb_n p1eb drive_p1eb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xp2eb_n p2eb drive_p2eb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xp1eb_p p1eb drive_p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2eb_p p2eb drive_p2eb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lead delay
* Two 1.55 um long inverters give most of the 1.5 ns lead of the main phase.
* Long channels need no bias and draw almost no crossover current.
Xlead1_first_n lead1_first tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlead2_first_n lead2_first tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlead1_first_p lead1_first tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlead2_first_p lead2_first tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlead1_second_n lead1_second lead1_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlead2_second_n lead2_second lead2_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlead1_second_p lead1_second lead1_first vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlead2_second_p lead2_second lead2_first vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two minimum inverters restore the slow edge
Xlead1_third_n lead1_third lead1_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlead2_third_n lead2_third lead2_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlead1_third_p lead1_third lead1_second vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlead2_third_p lead2_third lead2_second vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The last stage is a NAND with pdb, so pd holds the main phases low and their complements high
* after the slow lead chain. With pd at the feedback NANDs alone, the lead chain came out of the
* supply ramp in the wrong state and p1 and p2 rose together for 11 ns near 0.93 V of supply with
* pd high (wake run at tt), which forward-biased the bootstraps' transfer devices by 404 mV.
* series nfets, 0.84 each, fall as the minimum inverter did
Xmain1_n main1 lead1_third main1_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmain2_n main2 lead2_third main2_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmain1_reset_n main1_stack pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmain2_reset_n main2_stack pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* rise as before
Xmain1_p main1 lead1_third vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmain2_p main2 lead2_third vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, acts only in power-down
Xmain1_reset_p main1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmain2_reset_p main2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* main split
* inverter to the p1b and p2b drivers, minimum
Xmain1_invert_n drive_p1b main1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmain2_invert_n drive_p2b main2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rise and fall about equal
Xmain1_invert_p drive_p1b main1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmain2_invert_p drive_p2b main2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* always-on pass gate to the p1 and p2 drivers, matches the inverter delay
Xmain1_pass_n drive_p1 vdd main1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmain2_pass_n drive_p2 vdd main2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmain1_pass_p drive_p1 vss main1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmain2_pass_p drive_p2 vss main2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* main drivers
* Three inverters a line, tapered about 3x a stage, because the sampler and CMFB switch gates load
* p1 and p2 with about 200 um of lvt NMOS and p1b and p2b with about 360 um of PMOS.
* p1: first stage, light load on the matched split
Xp1_stage1_n p1_stage1 drive_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xp1_stage1_p p1_stage1 drive_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* p1: middle stage
Xp1_stage2_n p1_stage2 p1_stage1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_stage2_p p1_stage2 p1_stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* p1: output stage, about 0.4 ns edges into its switch gates
Xp1_stage3_n p1 p1_stage2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp1_stage3_p p1 p1_stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
* p1b: first stage, light load on the matched split
Xp1b_stage1_n p1b_stage1 drive_p1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1b_stage1_p p1b_stage1 drive_p1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* p1b: middle stage
Xp1b_stage2_n p1b_stage2 p1b_stage1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp1b_stage2_p p1b_stage2 p1b_stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
* p1b: output stage, about 0.4 ns edges into its switch gates
Xp1b_stage3_n p1b p1b_stage2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xp1b_stage3_p p1b p1b_stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
* p2: as p1
Xp2_stage1_n p2_stage1 drive_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xp2_stage1_p p2_stage1 drive_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* p2: as p1
Xp2_stage2_n p2_stage2 p2_stage1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2_stage2_p p2_stage2 p2_stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* p2: as p1
Xp2_stage3_n p2 p2_stage2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp2_stage3_p p2 p2_stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
* p2b: as p1b
Xp2b_stage1_n p2b_stage1 drive_p2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2b_stage1_p p2b_stage1 drive_p2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* p2b: as p1b
Xp2b_stage2_n p2b_stage2 p2b_stage1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp2b_stage2_p p2b_stage2 p2b_stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
* p2b: as p1b
Xp2b_stage3_n p2b p2b_stage2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xp2b_stage3_p p2b p2b_stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58

* gap feedback
* Taken from the loaded output, so the other phase waits for this one to fall.
* 1 um long sets the gap less the lead to about 1.5 ns at tt.
Xfeedback1_first_n feedback1_b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfeedback2_first_n feedback2_b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfeedback1_first_p feedback1_b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfeedback2_first_p feedback2_b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A NAND with pdb restores the edge into the NOR. In power-down it holds both feedback inputs
* high, so both NORs stay low whatever the clock does and their series pfets are off. pd enters
* here and not on the NOR nodes, because a device there loads the two sampling edges, which come
* from unlike clock edges, by different amounts (0.3 ps more skew at ss_hot).
* series nfets, 0.84 each, fall as the minimum inverter did
Xfeedback1_second_n feedback1 feedback1_b feedback1_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfeedback2_second_n feedback2 feedback2_b feedback2_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfeedback1_reset_n feedback1_stack pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfeedback2_reset_n feedback2_stack pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* rise as before
Xfeedback1_second_p feedback1 feedback1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfeedback2_second_p feedback2 feedback2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, acts only in power-down
Xfeedback1_reset_p feedback1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfeedback2_reset_p feedback2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


* pd buffer
* drives the bias pull-ups and the release delay's precharge (a few um of pfet gate) and the
* feedback and main NANDs
Xpd_invert_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_invert_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park drivers
* ready comes from the bias network's release delay and rises 12.8 to 15.0 us after pd falls, once vbot
* and vbcm are back, provided pd was high for 3 us with vdd up (see the bias network). park drives
* the two lvt nfets of the park switches, parkb their two pfets.
Xpark_n park ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpark_p park ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xparkb_n parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xparkb_p parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
