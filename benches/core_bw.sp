* Track-mode bandwidth of the sampler core alone
.include ../circuits/snotrack_switches.spice
.include ../circuits/snotrack_ota.spice
.include ../circuits/snotrack_bias.spice
.include ../circuits/snotrack_clkgen.spice
.option method=gear reltol=1e-4
.param step=8p
.csparam limit={step}

vsupply vdd 0 {vdd}
venable en 0 {vdd}
ibias_bench vdd ibias 20u

* one hold phase to charge Cb, then track from the rising edge at 50 ns on
vpulse clockpulse 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
bclock clocksource 0 v = time < 60n ? v(clockpulse) : {vdd}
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

.control
echo "step limit $&limit s"
save v(sourcep) v(sourcen) v(ap) v(an) v(xp) v(xn)
* End half a nanosecond past the window. Ending at 80 or 81 ns with the 8 ps limit
* stopped on "Timestep too small" at the last time point.
tran $&limit 80.5n 0 $&limit

* one 20 ns window, 10 ns into track, holds whole periods of every tone
let start = 60e-9
let stop = 80e-9
let across = v(ap) - v(xp) - v(an) + v(xn)
let source = v(sourcep) - v(sourcen)

* gain at each tone and the -3 dB point
.include track_gain.inc
.endc
.end
