* Hold-loop and common-mode loop stability
.include ../circuits/snotrack.spice
.option method=gear reltol=1e-4
.param inject_v=1 inject_i=0 sign=-1 ground_load=36.5u across_load=0.5u
.param ref_xp=0.25 ref_xn=0.25 ref_r=1e9 servo_gain=10

vsupply vdd 0 {vdd}
venable en 0 {vdd}
ibias_bench vdd ibias 20u
vinput_p sourcep 0 {vdd/2}
vinput_n sourcen 0 {vdd/2}
rsource_p sourcep inp 50
rsource_n sourcen inn 50

* clock: six cycles to settle, then held low so that the analysis sees the hold state
vclock clocksource 0 pwl(0 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0
+ 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0 225n 0 225.1n {vdd}
+ 250n {vdd} 250.1n 0 275n 0 275.1n {vdd} 300n {vdd} 300.1n 0)
rclock clocksource clk 50

* converter: 2 pF to ground per output, or 1 pF across the outputs alone
xload_p outp 0 cap_cmim w={ground_load} l={ground_load}
xload_n outn 0 cap_cmim w={ground_load} l={ground_load}
xload_d outp outn cap_cmim w={across_load} l={across_load}

xdut inp inn outp outn ota_outp ota_outn clk en ibias vdd 0 snotrack_core

* loop break at the OTA outputs, Tian's voltage and current injections
vprobe_p ota_outp outp dc 0 ac {inject_v}
vprobe_n ota_outn outn dc 0 ac {inject_v*sign}
iprobe_p 0 ota_outp dc 0 ac {inject_i}
iprobe_n 0 ota_outn dc 0 ac {inject_i*sign}

* References for the nodes that only capacitors hold: the x nodes at their settled levels,
* and cmc from a servo that holds the output common mode at vocm, filtered so that it acts
* at DC alone. They are 1 Gohm while the transient settles, and 1 Mohm in the
* analysis, because switch leakage at slow_cold (some nanoamperes) moves a node held by
* 1 Gohm by hundreds of millivolts. 1 Mohm against about 0.7 pF leaves the loop above 250 kHz.
bservo servo 0 v = v(xdut.vbcm) + {servo_gain}*((v(outp) + v(outn))/2 - v(xdut.vocm))
rservo servo cmc_level 1
cservo cmc_level 0 1
rref_cmc xdut.cmc cmc_level {ref_r} noisy=0
vref_xp xp_level 0 {ref_xp}
rref_xp xdut.xp xp_level {ref_r} noisy=0
vref_xn xn_level 0 {ref_xn}
rref_xn xdut.xn xn_level {ref_r} noisy=0

* S1 gates as sensed
* The schematic names a gate xswitchp.gate and the extracted core xswitchp_gate. A 1 Tohm
* resistor to ground on both names leaves the missing one a lone node at 0 V, so the sum
* is the gate in either netlist.
rname_gate_p xdut.xsampler.xswitchp.gate 0 1e12 noisy=0
rname_gate_p_drawn xdut.xsampler.xswitchp_gate 0 1e12 noisy=0
rname_gate_n xdut.xsampler.xswitchn.gate 0 1e12 noisy=0
rname_gate_n_drawn xdut.xsampler.xswitchn_gate 0 1e12 noisy=0
bgate_p gate_p 0 v = v(xdut.xsampler.xswitchp.gate) + v(xdut.xsampler.xswitchp_gate)
bgate_n gate_n 0 v = v(xdut.xsampler.xswitchn.gate) + v(xdut.xsampler.xswitchn_gate)


.control
let pm_dm = 0
let pm_cm = 1000
let best_cm = 1000
let best_gain = 10
let level_xp = 0
let level_xn = 0
let level_gate_p = 0
let level_gate_n = 0
save v(outp) v(outn) v(xdut.cmc) v(xdut.xp) v(xdut.xn) v(xdut.vocm)
+ v(gate_p) v(gate_n)
tran 100p 400n 0 100p

* read the settled hold levels
meas tran settled_xp find v(xdut.xp) at=399n
meas tran settled_xn find v(xdut.xn) at=399n
meas tran settled_cm find v(outp) at=399n
meas tran settled_gate_p find v(gate_p) at=399n
meas tran settled_gate_n find v(gate_n) at=399n
let level_xp = settled_xp
let level_xn = settled_xn
let level_gate_p = settled_gate_p
let level_gate_n = settled_gate_n
alterparam ref_xp=$&settled_xp
alterparam ref_xn=$&settled_xn
alterparam ref_r=1meg

* Find the operating point of the analysis. Where Newton's method fails, ngspice falls back
* to a transient in which the 1 F servo filter cannot charge, and the outputs land at a rail.
* Which servo gain converges moves with the corner (10 and 30 at slow_cold, not 100 on the
* extracted core), so the gains are tried in turn until the common mode lands within 1 mV,
* and the best one is kept for the analysis.
foreach gain 10 30 100 3
  if best_cm > 1
    alterparam servo_gain=$gain
    reset
    op
    let op_cm = 1000*abs((v(outp) + v(outn))/2 - v(xdut.vocm))
    echo "servo gain $gain: operating point common mode off by $&op_cm mV"
    if op_cm < best_cm
      let best_cm = op_cm
      let best_gain = $gain
    end
  end
end
alterparam servo_gain=$&best_gain
reset
op
let op_cm = 1000*abs((v(outp) + v(outn))/2 - v(xdut.vocm))
echo "op_cm_mv = $&op_cm"

* compare the x nodes and S1 gates of the operating point with the settled transient
let op_x = 1000*abs(v(xdut.xp) - level_xp)
let op_xn = 1000*abs(v(xdut.xn) - level_xn)
if op_xn > op_x
  let op_x = op_xn
end
let op_gate = 1000*abs(v(gate_p) - level_gate_p)
let op_gate_n = 1000*abs(v(gate_n) - level_gate_n)
if op_gate_n > op_gate
  let op_gate = op_gate_n
end
echo "op_x_mv = $&op_x"
echo "op_gate_mv = $&op_gate"

* Measure Tian's return ratio of one side, driven antisymmetrically (case 1, differential) or alike
* (case 2, common mode with 2 pF per side; case 3, common mode with 1 pF across the outputs)
foreach case 1 2 3
  if $case = 1
    alterparam sign=-1
  else
    alterparam sign=1
  end
  if $case = 3
    alterparam ground_load=0.5u
    alterparam across_load=25.8u
  end
  alterparam inject_v=1
  alterparam inject_i=0
  reset
  ac dec 40 10k 10g
  set voltage_run = $curplot
  alterparam inject_v=0
  alterparam inject_i=1
  reset
  ac dec 40 10k 10g
  let v1 = {$voltage_run}.ota_outp
  let i1 = {$voltage_run}.vprobe_p#branch
  let v2 = ota_outp
  let i2 = vprobe_p#branch
  let loop_gain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let magnitude = abs(loop_gain)
  let phase = 180/pi*cph(loop_gain)
  let dc_gain = 20*log10(magnitude[0])
  meas ac crossover when magnitude=1 fall=1
  meas ac crossover_phase find phase when magnitude=1 fall=1
  let margin = 180 + crossover_phase
  let crossover_mhz = crossover/1e6
  echo "case $case: loop gain $&dc_gain dB at 10 kHz, crossover $&crossover_mhz MHz, margin $&margin deg"
  if $case = 1
    let pm_dm = margin
  else
    if margin < pm_cm
      let pm_cm = margin
    end
  end
end
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
.endc
.end
