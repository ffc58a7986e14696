* Track-mode bandwidth in transient
.include ../circuits/snotrack.spice
.include fixture.inc
.option method=gear reltol=1e-4
.ic v(xdut.xcore.cmc)=0.365 v(outp)={vdd/2} v(outn)={vdd/2}
.param step=8p
.csparam limit={step}
.csparam supply={vdd}

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* clock as in use; the window lies in the track phase from the rising edge at 100 ns,
* after two hold phases
vclock clocksource 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)

.include track_tones.inc
binput_p sourcep 0 v = {vdd/2} + v(tones)
binput_n sourcen 0 v = {vdd/2} - v(tones)

* S1 gates as sensed
* The schematic names a gate xswitchp.gate and the extracted core xswitchp_gate. Each name
* takes 1 Tohm to ground, so the one missing from the netlist is a lone node at 0 V and the
* sum is the gate in either netlist.
rsense_gate_p xdut.xcore.xsampler.xswitchp.gate 0 1e12
rsense_gate_p_drawn xdut.xcore.xsampler.xswitchp_gate 0 1e12
rsense_gate_n xdut.xcore.xsampler.xswitchn.gate 0 1e12
rsense_gate_n_drawn xdut.xcore.xsampler.xswitchn_gate 0 1e12
bgate_p gate_p 0 v = v(xdut.xcore.xsampler.xswitchp.gate) + v(xdut.xcore.xsampler.xswitchp_gate)
bgate_n gate_n 0 v = v(xdut.xcore.xsampler.xswitchn.gate) + v(xdut.xcore.xsampler.xswitchn_gate)

.control
save v(clk) v(sourcep) v(sourcen) v(xdut.xcore.ap) v(xdut.xcore.an) v(xdut.xcore.xp) v(xdut.xcore.xn)
+ v(gate_p) v(gate_n)
* run to just before the falling clk edge that ends the measured track phase
tran $&limit 124.8n 0 $&limit

* find the rising clk edge at the pin
let half = supply/2
meas tran edge when v(clk)=$&half rise=2

* time S1 on, to 90% of its final gate-source voltage on each side
let vgs_p = v(gate_p) - v(xdut.xcore.ap)
let vgs_n = v(gate_n) - v(xdut.xcore.an)
let end_of_track = edge + 24.5e-9
meas tran final_p find vgs_p at=$&end_of_track
meas tran final_n find vgs_n at=$&end_of_track
let level_p = 0.9*final_p
let level_n = 0.9*final_n
let on_p = 0
let on_n = 0
meas tran on_p when vgs_p=$&level_p rise=1 td=$&edge
meas tran on_n when vgs_n=$&level_n rise=1 td=$&edge
let turn_on = 1e9*(on_p - edge)
if on_n > on_p
  let turn_on = 1e9*(on_n - edge)
end
if on_p > edge
  if on_n > edge
    echo "turn_on_ns = $&turn_on"
  end
end

* take one 8 ns window from 16 ns after the edge, ending 1 ns before the sampling edge
let start = edge + 16e-9
let stop = start + 8e-9
let across = v(xdut.xcore.ap) - v(xdut.xcore.xp) - v(xdut.xcore.an) + v(xdut.xcore.xn)
let source = v(sourcep) - v(sourcen)

* measure the gain at each tone and the -3 dB point, only with S1 on for the whole window
if on_p > edge
  if on_n > edge
    if turn_on < 16
.include track_gain.inc
    else
      echo "S1 turns on $&turn_on ns after the edge, inside the window; no bandwidth"
    end
  end
end
.endc
.end
