* Track-mode bandwidth in transient
.include ../circuits/snotrack.spice
.include fixture.inc
.option method=gear reltol=1e-4
.ic v(xdut.xcore.cmc)=0.365 v(outp)={vdd/2} v(outn)={vdd/2}
.param step=8p
.csparam limit={step}

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* one hold phase to charge Cb, then track from the rising edge at 50 ns on
vpulse clockpulse 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
bclock clocksource 0 v = time < 60n ? v(clockpulse) : {vdd}

.include track_tones.inc
binput_p sourcep 0 v = {vdd/2} + v(tones)
binput_n sourcen 0 v = {vdd/2} - v(tones)

.control
save v(sourcep) v(sourcen) v(xdut.xcore.ap) v(xdut.xcore.an) v(xdut.xcore.xp) v(xdut.xcore.xn)
* End half a nanosecond past the window, because a run that ends on it with the 8 ps limit
* can stop on "Timestep too small" at the last time point.
tran $&limit 80.5n 0 $&limit

* one 20 ns window, 10 ns into track, holds whole periods of every tone
let start = 60e-9
let stop = 80e-9
let across = v(xdut.xcore.ap) - v(xdut.xcore.xp) - v(xdut.xcore.an) + v(xdut.xcore.xn)
let source = v(sourcep) - v(sourcen)

* gain at each tone and the -3 dB point
.include track_gain.inc
.endc
.end
