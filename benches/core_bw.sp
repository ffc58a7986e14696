* Track-mode bandwidth of the sampler core alone
.include ../circuits/snotrack_switches.spice
.include ../circuits/snotrack_ota.spice
.include ../circuits/snotrack_bias.spice
.include ../circuits/snotrack_clkgen.spice
.option method=gear reltol=1e-4
.param step=8p
.csparam limit={step}
.csparam supply={vdd}

vsupply vdd 0 {vdd}
venable en 0 {vdd}
ibias_bench vdd ibias 20u

* clock as in use; the window lies in the track phase from the rising edge at 100 ns,
* after two hold phases
vclock clocksource 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
rclock clocksource clk 50
xclkgen clk en phi1 phi1b phi1e phi2 phi2b vdd 0 snotrack_clkgen

.include track_tones.inc
binput_p sourcep 0 v = {vdd/2} + v(tones)
binput_n sourcen 0 v = {vdd/2} - v(tones)
rsource_p sourcep inp 50
rsource_n sourcen inn 50

* drawn core
xdut inp inn ap an xp xn phi1 phi1b vdd 0 snotrack_sampler

* next stage: S2, S3 and S4, the OTA with its bias, outputs held at vdd/2
xswitches ap an xp xn outp outn vcmi phi1 phi1b phi1e phi2 phi2b vdd 0 snotrack_switches
xota xn xp outp outn vbcm vbp vbpc vbnc vbn vdd 0 snotrack_ota
xbias ibias en vbp vbpc vbnc vbn vbcm vocm vcmi vdd 0 snotrack_bias
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}

* wiring from the core to S2, S3 and the OTA, as estimated at the top level
xwire_xp xp 0 cparasitic c=3f
xwire_xn xn 0 cparasitic c=3f
xwire_ap ap 0 cparasitic c=6f
xwire_an an 0 cparasitic c=6f

* S1 gates as sensed
* The schematic names a gate xswitchp.gate and the extracted core xswitchp_gate. Each name
* takes 1 Tohm to ground, so the one missing from the netlist is a lone node at 0 V and the
* sum is the gate in either netlist.
rsense_gate_p xdut.xswitchp.gate 0 1e12
rsense_gate_p_drawn xdut.xswitchp_gate 0 1e12
rsense_gate_n xdut.xswitchn.gate 0 1e12
rsense_gate_n_drawn xdut.xswitchn_gate 0 1e12
bgate_p gate_p 0 v = v(xdut.xswitchp.gate) + v(xdut.xswitchp_gate)
bgate_n gate_n 0 v = v(xdut.xswitchn.gate) + v(xdut.xswitchn_gate)

.control
echo "step limit $&limit s"
save v(clk) v(sourcep) v(sourcen) v(ap) v(an) v(xp) v(xn) v(gate_p) v(gate_n)
* run to just before the falling clk edge that ends the measured track phase
tran $&limit 124.8n 0 $&limit

* find the rising clk edge at the pin
let half = supply/2
meas tran edge when v(clk)=$&half rise=2

* time S1 on, to 90% of its final gate-source voltage on each side
let vgs_p = v(gate_p) - v(ap)
let vgs_n = v(gate_n) - v(an)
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
let across = v(ap) - v(xp) - v(an) + v(xn)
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
