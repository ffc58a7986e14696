* Input-referred noise, sampled and hold terms
.include ../circuits/snotrack.spice
.include fixture.inc
.option method=gear reltol=1e-4
.param step=200p
.csparam limit={step}
.param state=0 beta=0.85
.param ref_xp=0.25 ref_xn=0.25 ref_r=1e9 ref_gate_p=1.7 ref_gate_n=1.7

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vinput_p sourcep 0 {vdd/2}
vinput_n sourcen 0 {vdd/2}

* clock at the analysed state at DC; in the transient, six cycles and then that state
vclock clocksource 0 dc {state*vdd} pwl(0 {vdd} 25n {vdd} 25.1n 0 50n 0 50.1n {vdd} 75n {vdd} 75.1n
+ 0 100n 0 100.1n {vdd} 125n {vdd} 125.1n 0 150n 0 150.1n {vdd} 175n {vdd} 175.1n 0 200n 0 200.1n
+ {vdd} 225n {vdd} 225.1n 0 250n 0 250.1n {vdd} 275n {vdd} 275.1n 0 300n 0 300.1n {state*vdd})

* References for the nodes that only capacitors hold: the x nodes at their settled levels,
* and cmc from a servo that holds the output common mode at vocm, filtered so that it acts
* at DC alone. They are 1 Gohm while the transient settles, and 1 Mohm in the
* analysis, because switch leakage at slow_cold (some nanoamperes) moves a node held by
* 1 Gohm by hundreds of millivolts. 1 Mohm against about 0.7 pF leaves the loop above 250 kHz.
* The S1 gates take noiseless 10 Mohm throughout; they still follow the input through Cb
* above 1 MHz.
bservo servo 0 v = v(xdut.xcore.vbcm) + 100*((v(outp) + v(outn))/2 - v(xdut.xcore.vocm))
rservo servo cmc_level 1
cservo cmc_level 0 1
rref_cmc xdut.xcore.cmc cmc_level {ref_r} noisy=0
vref_xp xp_level 0 {ref_xp}
rref_xp xdut.xcore.xp xp_level {ref_r} noisy=0
vref_xn xn_level 0 {ref_xn}
rref_xn xdut.xcore.xn xn_level {ref_r} noisy=0
vref_gate_p gate_p_level 0 {ref_gate_p}
rref_gate_p xdut.xcore.xsampler.xswitchp.gate gate_p_level 10meg noisy=0
rref_gate_p_drawn xdut.xcore.xsampler.xswitchp_gate gate_p_level 10meg noisy=0
vref_gate_n gate_n_level 0 {ref_gate_n}
rref_gate_n xdut.xcore.xsampler.xswitchn.gate gate_n_level 10meg noisy=0
rref_gate_n_drawn xdut.xcore.xsampler.xswitchn_gate gate_n_level 10meg noisy=0

* S1 gates as sensed
* The schematic names a gate xswitchp.gate and the extracted core xswitchp_gate. Both names
* take a reference above, and the one missing from the netlist becomes a lone node that sits
* at its level, so the sum below less the level is the gate in either netlist.
bgate_p gate_p 0 v = v(xdut.xcore.xsampler.xswitchp.gate) + v(xdut.xcore.xsampler.xswitchp_gate) - v(gate_p_level)
bgate_n gate_n 0 v = v(xdut.xcore.xsampler.xswitchn.gate) + v(xdut.xcore.xsampler.xswitchn_gate) - v(gate_n_level)

* charge frozen on x, referred to the input: q/Cs = v(x)/beta - v(a)
bsampled sampled 0 v = (v(xdut.xcore.xp) - v(xdut.xcore.xn))/{beta} - (v(xdut.xcore.ap) - v(xdut.xcore.an))

* input for the noise analyses, which report output noise only
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k noisy=0

* differential test current into the a nodes, for beta in hold
iprobe_p 0 xdut.xcore.ap dc 0 ac 0.5u
iprobe_n 0 xdut.xcore.an dc 0 ac -0.5u

* The enable latch of the clock generator holds either state while clk is high, and the
* operating point settles it disabled. A noiseless pull-up keeps it enabled, as en is.
rlatch xdut.xcore.xclkgen.enl vdd 1k noisy=0

.ic v(xdut.xcore.cmc)=0.365 v(outp)={vdd/2} v(outn)={vdd/2}

.control
let op_cm_worst = 0
let op_vgs_worst = 0
let hold = 0
let sampled = 0
let settled_vgs_p = 0
let settled_vgs_n = 0
save v(outp) v(outn) v(inp) v(inn) v(xdut.xcore.cmc) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.vocm)
+ v(gate_p) v(gate_n)
foreach analysed 0 1
  alterparam state=$analysed
  alterparam ref_r=1e9
  reset
* Settle at a 200 ps step limit: against 100 ps it gave the same noise at slow and 70 C
* (175.638 uVrms) and S1 gate-source voltages within 0.01 mV, in 84% of the time.
  tran $&limit 400n 0 $&limit

* read the settled levels of the floating nodes
  meas tran settled_xp find v(xdut.xcore.xp) at=399n
  meas tran settled_xn find v(xdut.xcore.xn) at=399n
  meas tran settled_gate_p find v(gate_p) at=399n
  meas tran settled_gate_n find v(gate_n) at=399n
  meas tran settled_in_p find v(inp) at=399n
  meas tran settled_in_n find v(inn) at=399n
  let settled_vgs_p = settled_gate_p - settled_in_p
  let settled_vgs_n = settled_gate_n - settled_in_n
  alterparam ref_xp=$&settled_xp
  alterparam ref_xn=$&settled_xn
  alterparam ref_r=1meg
  alterparam ref_gate_p=$&settled_gate_p
  alterparam ref_gate_n=$&settled_gate_n
  reset

* compare the operating point with the settled transient
  op
  let op_cm = 1000*abs((v(outp) + v(outn))/2 - v(xdut.xcore.vocm))
  let op_vgs_p = 1000*abs(v(gate_p) - v(inp) - settled_vgs_p)
  let op_vgs_n = 1000*abs(v(gate_n) - v(inn) - settled_vgs_n)
  echo "state $analysed: output common mode off by $&op_cm mV, S1 gate-source off by $&op_vgs_p and $&op_vgs_n mV"
  if op_cm > op_cm_worst
    let op_cm_worst = op_cm
  end
  if $analysed = 1
    if op_vgs_p > op_vgs_worst
      let op_vgs_worst = op_vgs_p
    end
    if op_vgs_n > op_vgs_worst
      let op_vgs_worst = op_vgs_n
    end
  end

  if $analysed = 0
* analyse the hold state: feedback factor from the test current, then the output noise
    ac lin 1 10meg 10meg
    let beta_measured = abs((v(xdut.xcore.xp) - v(xdut.xcore.xn))/(v(xdut.xcore.ap) - v(xdut.xcore.an)))
    echo "beta = $&beta_measured"
    alterparam beta=$&beta_measured
    reset
    noise v(outp,outn) vnoise_input dec 20 100k 100g
    let hold = onoise_total*1e6
  else
* analyse the track state: the charge that the x nodes will freeze
    noise v(sampled) vnoise_input dec 20 100k 100g
    let sampled = onoise_total*1e6
  end
end
let total = sqrt(hold^2 + sampled^2)
echo "op_cm_mv = $&op_cm_worst"
echo "op_vgs_mv = $&op_vgs_worst"
echo "hold_uv = $&hold"
echo "sampled_uv = $&sampled"
echo "noise_uv = $&total"
.endc
.end
