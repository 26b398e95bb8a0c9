* phases: non-overlap, early lead, path skew and power
.include ../spice/phases.spice

vdd vdd 0 {vdd}
vss vss 0 0
vclock clock 0 pulse(0 {vdd} 249.5n 1n 1n 499n 1u)
rclock clock clk 100
vpd pd 0 0
* the bias network's release delay has run out, so the park is open
vready ready 0 {vdd}

xphases clk pd pdb ready p1 p1b p2 p2b p1e p1eb p2e p2eb park parkb vdd vss phases

* Loads as at the top level: the gates of both samplers' and the CMFB's switches on each line,
* plus wiring. p1 and p2 carry about 75 um of lvt NMOS gate (the hold switches to the outputs and
* the CMFB) and, on s, the bootstraps' 3.2 um of NMOS, 0.84 um of PMOS and the pump's 0.84 um of
* long PMOS. p1b and p2b carry about 112 um of PMOS (the hold switches, the input switches' PMOS
* halves and the CMFB) and the bootstraps' NMOS on sb. p1e and p2e carry the 10 um bottom-plate
* dummies, p1eb and p2eb the 20 um bottom-plate switches of one path and the 12 um summing-node
* switches of the other, all 0.25 um long.
xp1_gate vss p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
xp2_gate vss p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
xp1_boot_n vss p1 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=4 ad=0.464 as=0.696 pd=4.06 ps=6.09
xp2_boot_n vss p2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=4 ad=0.464 as=0.696 pd=4.06 ps=6.09
xp1_boot_p vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xp1_pump_p vdd p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xp2_boot_p vdd p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xp2_pump_p vdd p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xp1b_gate vdd p1b vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.15 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xp2b_gate vdd p2b vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.15 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xp1b_boot_n vss p1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xp1b_reset_n vss p1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xp2b_boot_n vss p2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xp2b_reset_n vss p2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xp1e_gate vdd p1e vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=4 ad=1.45 as=2.175 pd=11.93 ps=17.9
xp2e_gate vdd p2e vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=4 ad=1.45 as=2.175 pd=11.93 ps=17.9
xp1eb_gate vdd p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=8 ad=2.9 as=3.625 pd=23.86 ps=29.83
xp2eb_gate vdd p2eb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=8 ad=2.9 as=3.625 pd=23.86 ps=29.83
xp1eb_sum_gate vdd p1eb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=4 ad=1.74 as=2.61 pd=13.94 ps=20.91
xp2eb_sum_gate vdd p2eb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=4 ad=1.74 as=2.61 pd=13.94 ps=20.91
* pdb drives the bias network's pull-ups, park the two lvt nfets and parkb the two pfets of the
* output park.
xpdb_gate vdd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpark_gate vss park vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xparkb_gate vdd parkb vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=12 ad=0.957 as=1.1165 pd=10.08 ps=11.76
xpdb_wire pdb vss sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
xpark_wire park vss sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
xparkb_wire parkb vss sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
xp1_wire p1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xp2_wire p2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xp1b_wire p1b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xp2b_wire p2b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xp1e_wire p1e vss sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
xp2e_wire p2e vss sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
xp1eb_wire p1eb vss sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05
xp2eb_wire p2eb vss sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05

.control
save v(vdd) i(vdd) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(p2e) v(p2eb)
* A 50 ps step limit is enough, because error control already shortens the step on
* every edge. Against a 10 ps limit no figure moved by more than 5 ps (skew by 1.3 ps),
* at a fifth of the run time.
* The generator is periodic from its second clock edge, so figures are read from 1 us on.
tran 10p 3u 0 50p
let level = 0.5 * v(vdd)[0]
let begin = 1u
let finish = 3u
let period = 1u

* Every timing figure is a trig-targ difference, because meas keeps absolute
* times to 1 ps only. -1 marks a measure that found no crossing.

* non-overlap gaps
let gap1 = -1
let gap2 = -1
let gap3 = -1
let gap4 = -1
meas tran gap1 trig v(p1) val=$&level td=$&begin fall=1 targ v(p2) val=$&level td=$&begin rise=1
meas tran gap2 trig v(p1) val=$&level td=$&begin fall=2 targ v(p2) val=$&level td=$&begin rise=2
meas tran gap3 trig v(p2) val=$&level td=$&begin fall=1 targ v(p1) val=$&level td=$&begin rise=1
meas tran gap4 trig v(p2) val=$&level td=$&begin fall=2 targ v(p1) val=$&level td=$&begin rise=2
let missing = 0
foreach result gap1 gap2 gap3 gap4
  if $result < -0.5
    echo "error: $result found no crossing after two periods"
    let missing = missing + 1
  end
end
if missing = 0
  let gaps = vector(4)
  let gaps[0] = gap1
  let gaps[1] = gap2
  let gaps[2] = gap3
  let gaps[3] = gap4
  let gap_ns = vecmin(gaps) * 1e9
  let gap_max_ns = vecmax(gaps) * 1e9
  echo "gap_ns = $&gap_ns"
  echo "gap_max_ns = $&gap_max_ns"
end

* early-phase leads
let lead1 = -1
let lead2 = -1
let lead3 = -1
let lead4 = -1
meas tran lead1 trig v(p1e) val=$&level td=$&begin fall=1 targ v(p1) val=$&level td=$&begin fall=1
meas tran lead2 trig v(p1e) val=$&level td=$&begin fall=2 targ v(p1) val=$&level td=$&begin fall=2
meas tran lead3 trig v(p2e) val=$&level td=$&begin fall=1 targ v(p2) val=$&level td=$&begin fall=1
meas tran lead4 trig v(p2e) val=$&level td=$&begin fall=2 targ v(p2) val=$&level td=$&begin fall=2
let missing = 0
foreach result lead1 lead2 lead3 lead4
  if $result < -0.5
    echo "error: $result found no crossing after two periods"
    let missing = missing + 1
  end
end
if missing = 0
  let leads = vector(4)
  let leads[0] = lead1
  let leads[1] = lead2
  let leads[2] = lead3
  let leads[3] = lead4
  let lead_ns = vecmin(leads) * 1e9
  let lead_max_ns = vecmax(leads) * 1e9
  echo "lead_ns = $&lead_ns"
  echo "lead_max_ns = $&lead_max_ns"
end

* early rise after the other main phase has fallen
* An early phase that rose before the other main phase fell would tie the holding path's bottom
* plates to vbot while its top plates still drive the output.
let margin1 = -1
let margin2 = -1
let margin3 = -1
let margin4 = -1
meas tran margin1 trig v(p2) val=$&level td=$&begin fall=1 targ v(p1e) val=$&level td=$&begin rise=1
meas tran margin2 trig v(p2) val=$&level td=$&begin fall=2 targ v(p1e) val=$&level td=$&begin rise=2
meas tran margin3 trig v(p1) val=$&level td=$&begin fall=1 targ v(p2e) val=$&level td=$&begin rise=1
meas tran margin4 trig v(p1) val=$&level td=$&begin fall=2 targ v(p2e) val=$&level td=$&begin rise=2
let missing = 0
foreach result margin1 margin2 margin3 margin4
  if $result < -0.5
    echo "error: $result found no crossing after two periods"
    let missing = missing + 1
  end
end
if missing = 0
  let margins = vector(4)
  let margins[0] = margin1
  let margins[1] = margin2
  let margins[2] = margin3
  let margins[3] = margin4
  let early_margin_ns = vecmin(margins) * 1e9
  echo "early_margin_ns = $&early_margin_ns"
end

* sampling instants over three half periods
let interval1 = -1
let interval2 = -1
let interval3 = -1
meas tran interval1 trig v(p2e) val=$&level td=$&begin fall=1 targ v(p1e) val=$&level td=$&begin fall=1
meas tran interval2 trig v(p1e) val=$&level td=$&begin fall=1 targ v(p2e) val=$&level td=$&begin fall=2
meas tran interval3 trig v(p2e) val=$&level td=$&begin fall=2 targ v(p1e) val=$&level td=$&begin fall=2
let missing = 0
foreach result interval1 interval2 interval3
  if $result < -0.5
    echo "error: $result found no crossing after two periods"
    let missing = missing + 1
  end
end
if missing = 0
  let errors = vector(3)
  let errors[0] = interval1 - period / 2
  let errors[1] = interval2 - period / 2
  let errors[2] = interval3 - period / 2
  let skew_ps = vecmax(abs(errors)) * 1e12
  echo "skew_ps = $&skew_ps"
end

* complements against their phases
let comps = vector(16)
let slot = 0
let missing = 0
foreach name p1 p2 p1e p2e
  foreach count 1 2
    set result = {$name}_rise{$count}
    let $result = -1
    meas tran $result trig v($name) val=$&level td=$&begin rise=$count targ v({$name}b) val=$&level td=$&begin fall=$count
    if $result < -0.5
      echo "error: $result found no crossing after two periods"
      let missing = missing + 1
    end
    let comps[slot] = $result
    let slot = slot + 1

    set result = {$name}_fall{$count}
    let $result = -1
    meas tran $result trig v($name) val=$&level td=$&begin fall=$count targ v({$name}b) val=$&level td=$&begin rise=$count
    if $result < -0.5
      echo "error: $result found no crossing after two periods"
      let missing = missing + 1
    end
    let comps[slot] = $result
    let slot = slot + 1
  end
end
if missing = 0
  let comp_skew_ns = vecmax(abs(comps)) * 1e9
  echo "comp_skew_ns = $&comp_skew_ns"
end

* supply power over two periods
let supply = -v(vdd) * i(vdd)
let power = -1
meas tran power avg supply from=$&begin to=$&finish
if power < 0
  echo "error: no supply power over two periods"
else
  let power_uw = power * 1e6
  echo "power_uw = $&power_uw"
end

* clock duty-cycle cases
* Each path samples on its own clock edge, so the clock's high time less T/2 goes straight into the
* interval between the two sampling instants. 498 ns and 500 ns of pulse width give 49.9 % and 50.1 %.
* Every tran starts a plot of its own, so the levels are set again in each. The generator is periodic
* from its second clock edge, so a short run will do. A 200 ps step limit moved them by 1.5 ps against
* 50 ps, at half the run time. The model bench reads only the first transient, and turns these off.
let duty_cases = 1
if duty_cases = 1
  let supply_v = v(vdd)[0]
  set high = $&supply_v
  set duty_skews = ( )
  foreach width 498n 500n
    alter @vclock[pulse] = [ 0 $high 249.5n 1n 1n $width 1u ]
    tran 10p 1.9u 0 200p
    let level = 0.5 * v(vdd)[0]
    let begin = 1.2u
    let interval = -1
    meas tran interval trig v(p2e) val=$&level td=$&begin fall=1 targ v(p1e) val=$&level td=$&begin fall=1
    if interval < 0
      echo "error: no sampling interval at a pulse width of $width"
    else
      let skew = (interval - 500n) * 1e12
      set duty_skews = ( $duty_skews $&skew )
    end
  end
  if $#duty_skews = 2
    let skew_duty_low_ps = $duty_skews[1]
    let skew_duty_high_ps = $duty_skews[2]
    let skew_per_duty_ps = (skew_duty_high_ps - skew_duty_low_ps) / 2
    echo "skew_duty_low_ps = $&skew_duty_low_ps"
    echo "skew_duty_high_ps = $&skew_duty_high_ps"
    echo "skew_per_duty_ps = $&skew_per_duty_ps"
  end
end
.endc

.end
