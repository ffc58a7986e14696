* Track path of the model
.include ../circuits/snotrack.spice
.option method=gear reltol=1e-5 vntol=1e-8 trtol=1
.param amplitude=0.4
.csparam half={vdd/2}

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* clock low first, so that the operating point is the hold state
vclock clocksource 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclock clocksource clk 50
xclkgen clk en phi1 phi1b phi1e phi2 phi2b vdd 0 snotrack_clkgen

* full-scale tone from the second track phase on
.param tone=141.875meg
btone tone 0 v = time > 75n ? sin(2*pi*{tone}*(time - 75n)) : 0

* The common mode comes from a plain source, which ngspice ramps with the supply when the
* operating point falls back to a transient; a behavioural source is not ramped.
vcentre centre 0 {vdd/2}
bsource_p sourcep centre v = {amplitude/2}*v(tone)
bsource_n sourcen centre v = {-amplitude/2}*v(tone)
rsource_p sourcep inp 50
rsource_n sourcen inn 50

xsampler inp inn ap an xp xn phi1 phi1b vdd 0 snotrack_sampler
xswitches ap an xp xn outp outn vcmi phi1 phi1b phi1e phi2 phi2b vdd 0 snotrack_switches

* vcmi at 2/10 of vdd as the bias divider sets it, and the outputs at vdd/2 in place of the amplifier
vcmi vcmi 0 {vdd/5}
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}

* wire loads of circuits/snotrack.spice on the nets of this deck
xwire_xp xp 0 cparasitic c=3f
xwire_xn xn 0 cparasitic c=3f
xwire_ap ap 0 cparasitic c=6f
xwire_an an 0 cparasitic c=6f
xwire_phi1 phi1 0 cparasitic c=15f
xwire_phi1b phi1b 0 cparasitic c=15f
xwire_phi1e phi1e 0 cparasitic c=15f
xwire_phi2 phi2 0 cparasitic c=20f
xwire_phi2b phi2b 0 cparasitic c=20f
xwire_vcmi vcmi 0 cparasitic c=8f
xwire_inp inp 0 cparasitic c=8f
xwire_inn inn 0 cparasitic c=8f

.control
save v(sourcep) v(sourcen) v(ap) v(an) v(xp) v(xn) v(clk) v(phi1e) v(phi2)
* run to the end of the second track phase
* S1 turns on only about 15 ns into track at slow_cold, so the script reads the last period
* before the falling edge.
tran 10p 100.5n 0 20p

* measure the aperture delay and the start of hold
meas tran aperture trig v(clk) val=$&half fall=1 targ v(phi1e) val=$&half fall=1
meas tran hold_start trig v(clk) val=$&half fall=1 targ v(phi2) val=$&half rise=1

* write the track response of each side
set wr_singlescale
set wr_vecnames
wrdata track_tone.txt v(sourcep) v(sourcen) v(ap) v(an) v(xp) v(xn)
.endc
.end
