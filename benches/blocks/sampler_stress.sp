* Sampler device stress at power-up and at track start
.include "circuits/snotrack_bootstrap.spice"
.include "circuits/snotrack_sampler.spice"
.param per=50n
.param vcmi={vdd/2+0.1}
.param vocm={vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0

* track from t=0 with every node at 0 V, then normal phases
vphi1 phi1 0 pulse({vdd} 0 24.1n 100p 100p 25n {per})
vphi1b phi1b 0 pulse(0 {vdd} 24.1n 100p 100p 25n {per})
vphi1e phi1e 0 pulse({vdd} 0 23.8n 100p 100p 25.3n {per})
vphi2 phi2 0 pulse(0 {vdd} 24.45n 100p 100p 24.6n {per})
vphi2b phi2b 0 pulse({vdd} 0 24.45n 100p 100p 24.6n {per})

* full-scale samples of alternating sign at the high input common mode
vsrcp srcp 0 pulse({vcmi-0.2} {vcmi+0.2} 35n 100p 100p {per-0.1n} {2*per})
vsrcn srcn 0 pulse({vcmi+0.2} {vcmi-0.2} 35n 100p 100p {per-0.1n} {2*per})
rsrcp srcp inp 50
rsrcn srcn inn 50

* S3 stand-in: in hold, each node a sits at the previous output, opposite to the next sample
vprevp prevp 0 pulse({vocm+0.2} {vocm-0.2} 35n 100p 100p {per-0.1n} {2*per})
vprevn prevn 0 pulse({vocm-0.2} {vocm+0.2} 35n 100p 100p {per-0.1n} {2*per})
xs3pn ap phi2 prevp vss sg13_lv_nmos w=2u l=0.13u
xs3pp ap phi2b prevp vdd sg13_lv_pmos w=4u l=0.13u
xs3nn an phi2 prevn vss sg13_lv_nmos w=2u l=0.13u
xs3np an phi2b prevn vdd sg13_lv_pmos w=4u l=0.13u

* S2 stand-in
vcmi cmi 0 0.25
xs2p xp phi1e cmi vss sg13_lv_nmos w=10u l=0.13u ng=2
xs2n xn phi1e cmi vss sg13_lv_nmos w=10u l=0.13u ng=2

xsampler inp inn ap an xp xn phi1 phi1b vdd vss snotrack_sampler

.option method=gear reltol=1e-4
.control
save v(an) v(ap) v(inn) v(inp) v(phi1) v(phi1b) v(vdd) v(vss) v(xsampler.xswitchn.bottom) v(xsampler.xswitchn.cascode) v(xsampler.xswitchn.gate) v(xsampler.xswitchn.pgate) v(xsampler.xswitchn.top) v(xsampler.xswitchn.weak) v(xsampler.xswitchp.bottom) v(xsampler.xswitchp.cascode) v(xsampler.xswitchp.gate) v(xsampler.xswitchp.pgate) v(xsampler.xswitchp.top) v(xsampler.xswitchp.weak) v(xsampler.xswitchp.gate)
tran 5p 210n uic

* largest |Vgs|, |Vgd| and |Vds| of each device
let stress_s1_p = max(max(vecmax(abs(v(xsampler.xswitchp.gate)-v(ap))), vecmax(abs(v(xsampler.xswitchp.gate)-v(inp)))), vecmax(abs(v(inp)-v(ap))))
let stress_charge_p = max(max(vecmax(abs(v(xsampler.xswitchp.gate)-v(xsampler.xswitchp.top))), vecmax(abs(v(xsampler.xswitchp.gate)-v(vdd)))), vecmax(abs(v(vdd)-v(xsampler.xswitchp.top))))
let stress_bottom_p = max(max(vecmax(abs(v(phi1b)-v(vss))), vecmax(abs(v(phi1b)-v(xsampler.xswitchp.bottom)))), vecmax(abs(v(xsampler.xswitchp.bottom)-v(vss))))
let stress_cascode_p = max(max(vecmax(abs(v(vdd)-v(xsampler.xswitchp.cascode))), vecmax(abs(v(vdd)-v(xsampler.xswitchp.gate)))), vecmax(abs(v(xsampler.xswitchp.gate)-v(xsampler.xswitchp.cascode))))
let stress_pulldown_p = max(max(vecmax(abs(v(phi1b)-v(vss))), vecmax(abs(v(phi1b)-v(xsampler.xswitchp.cascode)))), vecmax(abs(v(xsampler.xswitchp.cascode)-v(vss))))
let stress_top_p = max(max(vecmax(abs(v(xsampler.xswitchp.pgate)-v(xsampler.xswitchp.gate))), vecmax(abs(v(xsampler.xswitchp.pgate)-v(xsampler.xswitchp.top)))), vecmax(abs(v(xsampler.xswitchp.top)-v(xsampler.xswitchp.gate))))
let stress_input_p = max(max(vecmax(abs(v(xsampler.xswitchp.gate)-v(xsampler.xswitchp.bottom))), vecmax(abs(v(xsampler.xswitchp.gate)-v(inp)))), vecmax(abs(v(inp)-v(xsampler.xswitchp.bottom))))
let stress_release_p = max(max(vecmax(abs(v(phi1)-v(xsampler.xswitchp.pgate))), vecmax(abs(v(phi1)-v(vdd)))), vecmax(abs(v(vdd)-v(xsampler.xswitchp.pgate))))
let stress_start_p = max(max(vecmax(abs(v(phi1)-v(xsampler.xswitchp.weak))), vecmax(abs(v(phi1)-v(xsampler.xswitchp.pgate)))), vecmax(abs(v(xsampler.xswitchp.pgate)-v(xsampler.xswitchp.weak))))
let stress_follow_p = max(max(vecmax(abs(v(xsampler.xswitchp.gate)-v(xsampler.xswitchp.bottom))), vecmax(abs(v(xsampler.xswitchp.gate)-v(xsampler.xswitchp.pgate)))), vecmax(abs(v(xsampler.xswitchp.pgate)-v(xsampler.xswitchp.bottom))))
let stress_s1_n = max(max(vecmax(abs(v(xsampler.xswitchn.gate)-v(an))), vecmax(abs(v(xsampler.xswitchn.gate)-v(inn)))), vecmax(abs(v(inn)-v(an))))
let stress_charge_n = max(max(vecmax(abs(v(xsampler.xswitchn.gate)-v(xsampler.xswitchn.top))), vecmax(abs(v(xsampler.xswitchn.gate)-v(vdd)))), vecmax(abs(v(vdd)-v(xsampler.xswitchn.top))))
let stress_bottom_n = max(max(vecmax(abs(v(phi1b)-v(vss))), vecmax(abs(v(phi1b)-v(xsampler.xswitchn.bottom)))), vecmax(abs(v(xsampler.xswitchn.bottom)-v(vss))))
let stress_cascode_n = max(max(vecmax(abs(v(vdd)-v(xsampler.xswitchn.cascode))), vecmax(abs(v(vdd)-v(xsampler.xswitchn.gate)))), vecmax(abs(v(xsampler.xswitchn.gate)-v(xsampler.xswitchn.cascode))))
let stress_pulldown_n = max(max(vecmax(abs(v(phi1b)-v(vss))), vecmax(abs(v(phi1b)-v(xsampler.xswitchn.cascode)))), vecmax(abs(v(xsampler.xswitchn.cascode)-v(vss))))
let stress_top_n = max(max(vecmax(abs(v(xsampler.xswitchn.pgate)-v(xsampler.xswitchn.gate))), vecmax(abs(v(xsampler.xswitchn.pgate)-v(xsampler.xswitchn.top)))), vecmax(abs(v(xsampler.xswitchn.top)-v(xsampler.xswitchn.gate))))
let stress_input_n = max(max(vecmax(abs(v(xsampler.xswitchn.gate)-v(xsampler.xswitchn.bottom))), vecmax(abs(v(xsampler.xswitchn.gate)-v(inn)))), vecmax(abs(v(inn)-v(xsampler.xswitchn.bottom))))
let stress_release_n = max(max(vecmax(abs(v(phi1)-v(xsampler.xswitchn.pgate))), vecmax(abs(v(phi1)-v(vdd)))), vecmax(abs(v(vdd)-v(xsampler.xswitchn.pgate))))
let stress_start_n = max(max(vecmax(abs(v(phi1)-v(xsampler.xswitchn.weak))), vecmax(abs(v(phi1)-v(xsampler.xswitchn.pgate)))), vecmax(abs(v(xsampler.xswitchn.pgate)-v(xsampler.xswitchn.weak))))
let stress_follow_n = max(max(vecmax(abs(v(xsampler.xswitchn.gate)-v(xsampler.xswitchn.bottom))), vecmax(abs(v(xsampler.xswitchn.gate)-v(xsampler.xswitchn.pgate)))), vecmax(abs(v(xsampler.xswitchn.pgate)-v(xsampler.xswitchn.bottom))))
let stress_dummy_p = max(max(vecmax(abs(v(vss)-v(ap))), vecmax(abs(v(vss)-v(inn)))), vecmax(abs(v(inn)-v(ap))))
let stress_dummy_n = max(max(vecmax(abs(v(vss)-v(an))), vecmax(abs(v(vss)-v(inp)))), vecmax(abs(v(inp)-v(an))))
let vmax = 0
foreach name stress_s1_p stress_charge_p stress_bottom_p stress_cascode_p stress_pulldown_p stress_top_p stress_input_p stress_release_p stress_start_p stress_follow_p stress_s1_n stress_charge_n stress_bottom_n stress_cascode_n stress_pulldown_n stress_top_n stress_input_n stress_release_n stress_start_n stress_follow_n stress_dummy_p stress_dummy_n
  let this = $name
  echo "$name = $&this"
  if this > vmax
    let vmax = this
  end
end
echo "vmax_v = $&vmax"

* gate rise and bootstrap ratio of the +FS sample that starts at 149.3 ns
let gate = v(xsampler.xswitchp.gate)
meas tran gate_final find gate at=165n
meas tran in_final find v(inp) at=165n
meas tran vdd_final find v(vdd) at=165n
let k = (gate_final - in_final)/vdd_final
echo "k = $&k"
let gate_low = 0.1*gate_final
let gate_high = 0.9*gate_final
meas tran rise trig gate val=$&gate_low rise=1 td=145n targ gate val=$&gate_high rise=1 td=145n
let rise_ns = rise*1e9
echo "gate_rise_ns = $&rise_ns"
.endc
.end
