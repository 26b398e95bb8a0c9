switches
.include ../spice/sampler.spice
.include ../spice/cmfb.spice

vdd vdd 0 {vdd}

* sampler with every switch on
* Every phase is held on, so inp reaches outp and vbot reaches sump through two switches and no
* capacitor. At 1 kHz the capacitors and junctions draw nothing, so each port source carries exactly
* the current of the switch next to it. The input switch is measured in the transient below,
* because its boosted gate has no DC state. Here it only carries the drive to the top plate.
vinp inp 0 dc 0.9 ac 1
vinn inn 0 dc 0.9 ac 1
voutp outp 0 dc 0.9
voutn outn 0 dc 0.9
vvbot vbot 0 dc {vdd-0.3} ac 1
vsump sump 0 dc {vdd-0.3}
vsumn sumn 0 dc {vdd-0.3}
xsampler inp inn outp outn sump sumn vbot vdd 0 vdd 0 vdd 0 0 vdd 0 sampler

* tracking switch, bootstrap clocked
* Two samplers, so that under mismatch each path has its own draw. Every 600 ns the input steps to
* the next level in the middle of a 100 ns hold, and a 492 ns track follows, with the early phase
* falling 1.5 ns before s and h rising 2.4 ns after it. A source holds each top plate 1 mV below
* its input. Every other element on the top plate is a capacitor or an off switch (the hold switch
* sits across zero volts), and near the end of the track nothing moves, so that source carries the
* switch's channel current alone.
vtrack_h track_h 0 pulse(0 {vdd} 0 0.4n 0.4n 100n 600n)
vtrack_hb track_hb 0 pulse({vdd} 0 0 0.4n 0.4n 100n 600n)
vtrack_heb track_heb 0 pulse({vdd} 0 0 0.4n 0.4n 98.5n 600n)
vtrack_s track_s 0 pulse(0 {vdd} 104.9n 0.4n 0.4n 491.9n 600n)
vtrack_sb track_sb 0 pulse({vdd} 0 104.9n 0.4n 0.4n 491.9n 600n)
vtrack_se track_se 0 pulse(0 {vdd} 103.4n 0.4n 0.4n 491.9n 600n)
vtrack_seb track_seb 0 pulse({vdd} 0 103.4n 0.4n 0.4n 491.9n 600n)
vtrack_in track_in 0 pwl(0 0.65 650n 0.65 651n 0.675 1250n 0.675 1251n 0.7 1850n 0.7 1851n 0.725
+ 2450n 0.725 2451n 0.75 3050n 0.75 3051n 0.775 3650n 0.775 3651n 0.8 4250n 0.8 4251n 0.825
+ 4850n 0.825 4851n 0.85 5450n 0.85 5451n 0.875 6050n 0.875 6051n 0.9 6650n 0.9 6651n 0.925
+ 7250n 0.925 7251n 0.95 7850n 0.95 7851n 0.975 8450n 0.975 8451n 1.0 9050n 1.0 9051n 1.025
+ 9650n 1.025 9651n 1.05 10250n 1.05 10251n 1.075 10850n 1.075 10851n 1.1 11450n 1.1 11451n 1.125
+ 12050n 1.125 12051n 1.15)
etrack_out track_out 0 track_in 0 1
vtrack_out_offset track_out track_far dc 1m
vtrack_vbot track_vbot 0 {vdd-0.3}
xtrack_a track_in track_in track_far track_far track_vbot track_vbot track_vbot
+ track_s track_sb track_se track_seb track_h track_hb track_heb vdd 0 sampler
xtrack_b track_in track_in track_far track_far track_vbot track_vbot track_vbot
+ track_s track_sb track_se track_seb track_h track_hb track_heb vdd 0 sampler
* ngspice flattens the samplers' nodes to names such as xtrack_a.top_p, so these reach the top plates.
vfar_ap track_in xtrack_a.top_p dc 1m
vfar_an track_in xtrack_a.top_n dc 1m
vfar_bp track_in xtrack_b.top_p dc 1m
vfar_bn track_in xtrack_b.top_n dc 1m

* cmfb with both phases on
* Each output then reaches vcmref through pair A and pair B, two output-side gates in series for
* each, and vbcm reaches vcmfb through four chains of two NMOS. The chains are identical, so each
* carries an equal share of the port current, and the plate voltages are checked for that symmetry.
vvcmref vcmref 0 dc 0.9 ac 1
vcmfb_outp cmfb_outp 0 dc 0.9
vcmfb_outn cmfb_outn 0 dc 0.9
vvbcm vbcm 0 dc 0.7 ac 1
vvcmfb vcmfb 0 dc 0.7
xcmfb cmfb_outp cmfb_outn vcmfb vcmref vbcm vdd 0 vdd 0 0 vdd vdd 0 cmfb

* phase check, sampler
* Two track and hold cycles with the real phases. The port levels swap between the cycles, so each
* half of every gate sees a level at which it conducts, and the two sides differ by 0.1 V. A switch
* that is on in the wrong phase, or never on, leaves its plate tens of millivolts or more away from
* its port at the end of the phase. Dummies conduct nothing, so their gates are not covered.
vcheck_s check_s 0 pulse(0 {vdd} 1n 1n 1n 189n 400n)
vcheck_sb check_sb 0 pulse({vdd} 0 1n 1n 1n 189n 400n)
vcheck_se check_se 0 pulse(0 {vdd} 1n 1n 1n 184n 400n)
vcheck_seb check_seb 0 pulse({vdd} 0 1n 1n 1n 184n 400n)
vcheck_h check_h 0 pulse(0 {vdd} 201n 1n 1n 189n 400n)
vcheck_hb check_hb 0 pulse({vdd} 0 201n 1n 1n 189n 400n)
vcheck_heb check_heb 0 pulse({vdd} 0 201n 1n 1n 184n 400n)
vcheck_inp check_inp 0 pwl(0 1.15 395n 1.15 396n 0.65)
vcheck_inn check_inn 0 pwl(0 1.05 395n 1.05 396n 0.75)
vcheck_outp check_outp 0 pwl(0 0.65 395n 0.65 396n 1.15)
vcheck_outn check_outn 0 pwl(0 0.75 395n 0.75 396n 1.05)
vcheck_vbot check_vbot 0 {vdd-0.3}
vcheck_sump check_sump 0 pwl(0 {vdd-0.25} 395n {vdd-0.25} 396n {vdd-0.35})
vcheck_sumn check_sumn 0 pwl(0 {vdd-0.27} 395n {vdd-0.27} 396n {vdd-0.33})
xsampler_check check_inp check_inn check_outp check_outn check_sump check_sumn check_vbot
+ check_s check_sb check_se check_seb check_h check_hb check_heb vdd 0 sampler

* phase check, cmfb
vcheck_p1 check_p1 0 pulse(0 {vdd} 1n 1n 1n 189n 400n)
vcheck_p1b check_p1b 0 pulse({vdd} 0 1n 1n 1n 189n 400n)
vcheck_p2 check_p2 0 pulse(0 {vdd} 201n 1n 1n 189n 400n)
vcheck_p2b check_p2b 0 pulse({vdd} 0 201n 1n 1n 189n 400n)
vcheck_vcmref check_vcmref 0 pwl(0 1.15 395n 1.15 396n 0.65)
vcheck_coutp check_coutp 0 pwl(0 0.65 395n 0.65 396n 1.15)
vcheck_coutn check_coutn 0 pwl(0 0.75 395n 0.75 396n 1.05)
vcheck_vbcm check_vbcm 0 pwl(0 0.6 395n 0.6 396n 0.8)
vcheck_vcmfb check_vcmfb 0 pwl(0 0.8 395n 0.8 396n 0.6)
xcmfb_check check_coutp check_coutn check_vcmfb check_vcmref check_vbcm
+ check_p1 check_p1b check_p2 check_p2b 0 vdd vdd 0 cmfb

.control
define bigger(a, b) ((a gt b) * a + (a le b) * b)
let bottom_level = @vdd[dc] - 0.3
let worst_hold_top = 0
let worst_bottom = 0
let worst_hold_bottom = 0
let worst_cmfb_out = 0
let worst_cmfb_gate = 0
let failed_hold_top = 0
let failed_bottom = 0
let failed_hold_bottom = 0
let failed_cmfb_out = 0
let failed_cmfb_gate = 0
let failed_phase = 0
let phase_check_mv = -1
let failed_track = 1
let ron_track_ohm = -1
let lag_spread_ps = -1
let boost_min_v = -1

* Every result is preset to -1 in the plot of its own run, so a run or a probe that fails
* counts as a failure and never reuses the figure of the previous level.

* hold to output and bottom-plate switches
foreach level 0.65 0.675 0.7 0.725 0.75 0.775 0.8 0.825 0.85 0.875 0.9 0.925 0.95 0.975 1.0 1.025 1.05 1.075 1.1 1.125 1.15
  destroy all
  alter vinp dc = $level
  alter vinn dc = $level
  alter voutp dc = $level
  alter voutn dc = $level
  ac lin 1 1k 1k
  let hold_top_p = -1
  let hold_top_n = -1
  let bottom_p = -1
  let bottom_n = -1
  let hold_top_p = abs(v(xsampler.top_p) - v(outp)) / abs(i(voutp))
  let hold_top_n = abs(v(xsampler.top_n) - v(outn)) / abs(i(voutn))
  let bottom_p = abs(v(vbot) - v(xsampler.bottom_p)) / abs(i(vsump))
  let bottom_n = abs(v(vbot) - v(xsampler.bottom_n)) / abs(i(vsumn))
  let hold_top = bigger(hold_top_p, hold_top_n)
  let bottom = bigger(bottom_p, bottom_n)
  let const.failed_hold_top = const.failed_hold_top + (hold_top_p lt 0) + (hold_top_n lt 0)
  let const.failed_bottom = const.failed_bottom + (bottom_p lt 0) + (bottom_n lt 0)
  let const.worst_hold_top = bigger(const.worst_hold_top, hold_top)
  let const.worst_bottom = bigger(const.worst_bottom, bottom)
  echo "level $level V: hold top $&hold_top, bottom $&bottom ohm"
end
alter vinp dc = 0.9
alter vinn dc = 0.9
alter voutp dc = 0.9
alter voutn dc = 0.9

* hold to summing node
foreach offset -0.05 0 0.05
  destroy all
  let level = const.bottom_level + $offset
  alter vvbot dc = $&level
  alter vsump dc = $&level
  alter vsumn dc = $&level
  ac lin 1 1k 1k
  let hold_bottom_p = -1
  let hold_bottom_n = -1
  let hold_bottom_p = abs(v(xsampler.bottom_p) - v(sump)) / abs(i(vsump))
  let hold_bottom_n = abs(v(xsampler.bottom_n) - v(sumn)) / abs(i(vsumn))
  let hold_bottom = bigger(hold_bottom_p, hold_bottom_n)
  let const.failed_hold_bottom = const.failed_hold_bottom + (hold_bottom_p lt 0) + (hold_bottom_n lt 0)
  let const.worst_hold_bottom = bigger(const.worst_hold_bottom, hold_bottom)
  echo "vbot offset $offset V: hold bottom $&hold_bottom ohm"
end

* cmfb output-side and vcmref gates
foreach level 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8 0.825 0.85 0.875 0.9 0.925 0.95 0.975 1.0 1.025 1.05 1.075 1.1 1.125 1.15
  destroy all
  alter vvcmref dc = $level
  alter vcmfb_outp dc = $level
  alter vcmfb_outn dc = $level
  ac lin 1 1k 1k
  let split_p = -1
  let split_n = -1
  let out_a_p = -1
  let out_b_p = -1
  let out_a_n = -1
  let out_b_n = -1
  let split_p = abs(v(xcmfb.refresh_a_out_p) - v(xcmfb.refresh_b_out_p))
  let split_n = abs(v(xcmfb.refresh_a_out_n) - v(xcmfb.refresh_b_out_n))
  let chain_p = abs(i(vcmfb_outp)) / 2
  let chain_n = abs(i(vcmfb_outn)) / 2
  let out_a_p = bigger(abs(v(vcmref) - v(xcmfb.refresh_a_out_p)), abs(v(xcmfb.refresh_a_out_p) - v(cmfb_outp))) / chain_p
  let out_b_p = bigger(abs(v(vcmref) - v(xcmfb.refresh_b_out_p)), abs(v(xcmfb.refresh_b_out_p) - v(cmfb_outp))) / chain_p
  let out_a_n = bigger(abs(v(vcmref) - v(xcmfb.refresh_a_out_n)), abs(v(xcmfb.refresh_a_out_n) - v(cmfb_outn))) / chain_n
  let out_b_n = bigger(abs(v(vcmref) - v(xcmfb.refresh_b_out_n)), abs(v(xcmfb.refresh_b_out_n) - v(cmfb_outn))) / chain_n
  let cmfb_out = bigger(bigger(out_a_p, out_b_p), bigger(out_a_n, out_b_n))
  let const.failed_cmfb_out = const.failed_cmfb_out + (split_p lt 0) + (split_n lt 0) + (split_p gt 0.01) + (split_n gt 0.01)
  let const.failed_cmfb_out = const.failed_cmfb_out + (out_a_p lt 0) + (out_b_p lt 0) + (out_a_n lt 0) + (out_b_n lt 0)
  let const.worst_cmfb_out = bigger(const.worst_cmfb_out, cmfb_out)
  echo "level $level V: cmfb output side $&cmfb_out ohm"
end
alter vvcmref dc = 0.9
alter vcmfb_outp dc = 0.9
alter vcmfb_outn dc = 0.9

* cmfb vbcm and vcmfb gates
foreach level 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8
  destroy all
  alter vvbcm dc = $level
  alter vvcmfb dc = $level
  ac lin 1 1k 1k
  let split = -1
  let gate_a_p = -1
  let gate_b_p = -1
  let gate_a_n = -1
  let gate_b_n = -1
  let plate_a_p = v(xcmfb.refresh_a_gate_p)
  let plate_b_p = v(xcmfb.refresh_b_gate_p)
  let plate_a_n = v(xcmfb.refresh_a_gate_n)
  let plate_b_n = v(xcmfb.refresh_b_gate_n)
  let split = bigger(bigger(abs(plate_a_p - plate_b_p), abs(plate_a_p - plate_a_n)), abs(plate_a_p - plate_b_n))
  let chain = abs(i(vvcmfb)) / 4
  let gate_a_p = bigger(abs(v(vbcm) - plate_a_p), abs(plate_a_p - v(vcmfb))) / chain
  let gate_b_p = bigger(abs(v(vbcm) - plate_b_p), abs(plate_b_p - v(vcmfb))) / chain
  let gate_a_n = bigger(abs(v(vbcm) - plate_a_n), abs(plate_a_n - v(vcmfb))) / chain
  let gate_b_n = bigger(abs(v(vbcm) - plate_b_n), abs(plate_b_n - v(vcmfb))) / chain
  let cmfb_gate = bigger(bigger(gate_a_p, gate_b_p), bigger(gate_a_n, gate_b_n))
  let const.failed_cmfb_gate = const.failed_cmfb_gate + (split lt 0) + (split gt 0.01)
  let const.failed_cmfb_gate = const.failed_cmfb_gate + (gate_a_p lt 0) + (gate_b_p lt 0) + (gate_a_n lt 0) + (gate_b_n lt 0)
  let const.worst_cmfb_gate = bigger(const.worst_cmfb_gate, cmfb_gate)
  echo "level $level V: cmfb gate side $&cmfb_gate ohm"
end

* phase check
destroy all
tran 1n 800n
let sampler_track = bigger(bigger(abs(v(xsampler_check.top_p) - v(check_inp)), abs(v(xsampler_check.top_n) - v(check_inn))), bigger(abs(v(xsampler_check.bottom_p) - v(check_vbot)), abs(v(xsampler_check.bottom_n) - v(check_vbot))))
let sampler_hold = bigger(bigger(abs(v(xsampler_check.top_p) - v(check_outp)), abs(v(xsampler_check.top_n) - v(check_outn))), bigger(abs(v(xsampler_check.bottom_p) - v(check_sump)), abs(v(xsampler_check.bottom_n) - v(check_sumn))))
let charge_a = bigger(bigger(abs(v(xcmfb_check.refresh_a_out_p) - v(check_vcmref)), abs(v(xcmfb_check.refresh_a_out_n) - v(check_vcmref))), bigger(abs(v(xcmfb_check.refresh_a_gate_p) - v(check_vbcm)), abs(v(xcmfb_check.refresh_a_gate_n) - v(check_vbcm))))
let share_b = bigger(bigger(abs(v(xcmfb_check.refresh_b_out_p) - v(check_coutp)), abs(v(xcmfb_check.refresh_b_out_n) - v(check_coutn))), bigger(abs(v(xcmfb_check.refresh_b_gate_p) - v(check_vcmfb)), abs(v(xcmfb_check.refresh_b_gate_n) - v(check_vcmfb))))
let charge_b = bigger(bigger(abs(v(xcmfb_check.refresh_b_out_p) - v(check_vcmref)), abs(v(xcmfb_check.refresh_b_out_n) - v(check_vcmref))), bigger(abs(v(xcmfb_check.refresh_b_gate_p) - v(check_vbcm)), abs(v(xcmfb_check.refresh_b_gate_n) - v(check_vbcm))))
let share_a = bigger(bigger(abs(v(xcmfb_check.refresh_a_out_p) - v(check_coutp)), abs(v(xcmfb_check.refresh_a_out_n) - v(check_coutn))), bigger(abs(v(xcmfb_check.refresh_a_gate_p) - v(check_vcmfb)), abs(v(xcmfb_check.refresh_a_gate_n) - v(check_vcmfb))))
let phase1 = bigger(bigger(sampler_track, charge_a), share_b)
let phase2 = bigger(bigger(sampler_hold, charge_b), share_a)
let late_phase1 = (time gt 170n) * (time lt 180n) + (time gt 570n) * (time lt 580n)
let late_phase2 = (time gt 370n) * (time lt 380n) + (time gt 770n) * (time lt 780n)
let phase_check = -1
let phase_check = bigger(vecmax(phase1 * late_phase1), vecmax(phase2 * late_phase2))
let const.failed_phase = (phase_check lt 0)
let const.phase_check_mv = phase_check * 1e3

* tracking switch
* Ron and the boosted gate's level above the input are read 580 ns into each 600 ns period, 15 ns
* before the early phase falls, from the waveforms resampled every nanosecond.
destroy all
save i(vfar_ap) i(vfar_an) i(vfar_bp) i(vfar_bn) v(xtrack_a.boot_gate_p) v(xtrack_a.boot_gate_n) v(xtrack_b.boot_gate_p) v(xtrack_b.boot_gate_n)
tran 1n 12.65u 0 2n
linearize
let failed_track = 0
let ron_high = vector(4)
let ron_low = vector(4)
let ron_high[0] = -1
let ron_high[1] = -1
let ron_high[2] = -1
let ron_high[3] = -1
let ron_low[0] = 1e12
let ron_low[1] = 1e12
let ron_low[2] = 1e12
let ron_low[3] = 1e12
let boost_least = 1e3
let period = 0
foreach code 0650 0675 0700 0725 0750 0775 0800 0825 0850 0875 0900 0925 0950 0975 1000 1025 1050 1075 1100 1125 1150
  let index = period * 600 + 580
  let level = $code / 1000
  let side = 0
  * An index past the end of a cut-short run reads the last sample, so the time is checked too.
  let stamp = -1
  let stamp = time[index]
  let in_run = abs(stamp - index * 1n) lt 0.1n
  foreach path a b
    foreach half p n
      let current = 0
      let gate = -100
      if in_run
        let current = i(vfar_{$path}{$half})[index]
        let gate = v(xtrack_{$path}.boot_gate_{$half})[index]
      end
      if abs(current) gt 0
        let ron = 1m / abs(current)
        echo "track_{$path}{$half}_{$code}_ohm = $&ron"
        let ron_high[side] = bigger(ron_high[side], ron)
        let ron_low[side] = ron_low[side] - bigger(ron_low[side] - ron, 0)
      else
        echo "error: no switch current on side {$path}{$half} at $&level V"
        let failed_track = failed_track + 1
      end
      if gate gt -50
        let boost = gate - level
        echo "boost_{$path}{$half}_{$code}_v = $&boost"
        let boost_least = boost_least - bigger(boost_least - boost, 0)
      else
        echo "error: no boosted gate on side {$path}{$half} at $&level V"
        let failed_track = failed_track + 1
      end
      let side = side + 1
    end
  end
  let period = period + 1
end

* sampling capacitors, as simulated at the corner
let cs = vector(4)
let cs[0] = -1
let cs[1] = -1
let cs[2] = -1
let cs[3] = -1
let cs[0] = @c.xtrack_a.xcap_p.c1[capacitance]
let cs[1] = @c.xtrack_a.xcap_n.c1[capacitance]
let cs[2] = @c.xtrack_b.xcap_p.c1[capacitance]
let cs[3] = @c.xtrack_b.xcap_n.c1[capacitance]
let side = 0
foreach path a b
  foreach half p n
    if cs[side] gt 0
      let cs_pf = cs[side] * 1e12
      echo "cs_{$path}{$half}_pf = $&cs_pf"
    else
      echo "error: no sampling capacitance on side {$path}{$half}"
      let failed_track = failed_track + 1
    end
    let side = side + 1
  end
end
let const.failed_track = failed_track + (vecmin(ron_high) lt 0)
let const.ron_track_ohm = vecmax(ron_high)
let const.lag_spread_ps = vecmax(cs * (ron_high - ron_low)) * 1e12
let const.boost_min_v = boost_least

* figures
setplot const
let ron_input_kohm = ron_track_ohm / 1e3
let ron_hold_top_kohm = worst_hold_top / 1e3
let ron_hold_bottom_kohm = worst_hold_bottom / 1e3
let ron_bottom_kohm = worst_bottom / 1e3
let ron_cmfb_out_kohm = worst_cmfb_out / 1e3
let ron_cmfb_gate_kohm = worst_cmfb_gate / 1e3
if failed_track = 0
  echo "ron_input_kohm = $&ron_input_kohm"
  echo "lag_spread_ps = $&lag_spread_ps"
  echo "boost_min_v = $&boost_min_v"
else
  echo "tracking switch measurement failed"
end
if failed_hold_top = 0
  echo "ron_hold_top_kohm = $&ron_hold_top_kohm"
else
  echo "hold switch to output measurement failed"
end
if failed_hold_bottom = 0
  echo "ron_hold_bottom_kohm = $&ron_hold_bottom_kohm"
else
  echo "hold switch to summing node measurement failed"
end
if failed_bottom = 0
  echo "ron_bottom_kohm = $&ron_bottom_kohm"
else
  echo "bottom-plate switch measurement failed"
end
if failed_cmfb_out = 0
  echo "ron_cmfb_out_kohm = $&ron_cmfb_out_kohm"
else
  echo "cmfb output-side measurement failed or its chains are not symmetric"
end
if failed_cmfb_gate = 0
  echo "ron_cmfb_gate_kohm = $&ron_cmfb_gate_kohm"
else
  echo "cmfb gate-side measurement failed or its chains are not symmetric"
end
if failed_phase = 0
  echo "phase_check_mv = $&phase_check_mv"
else
  echo "phase check failed"
end
.endc

.end
