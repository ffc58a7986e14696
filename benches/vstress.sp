* Device stress over power-up, enable and the track-start gap
.include ../circuits/snotrack.spice
.include fixture.inc
.option method=gear reltol=1e-4

* supply ramps in 100 ns, en rises at full supply during a track phase
vramp vdd 0 pwl(0 0 100n {vdd})
venable en 0 pwl(0 0 255n 0 255.1n {vdd})
vpulse clockpulse 0 pulse(1 0 25n 100p 100p 24.9n 50n)
bclock clocksource 0 v = v(clockpulse)*v(vdd)

* input common mode 0.1 V above vdd/2; -FS and +FS samples in turn, then the full-scale tone
vsteps steps 0 pulse(-0.4 0.4 30n 1n 1n 49n 100n)
vtone tone 0 sin(0 0.4 141.875meg 0 0 0)
blevel level 0 v = time < 430n ? v(steps) : v(tone)
binput_p sourcep 0 v = v(vdd)/2 + 0.1*v(vdd)/{vdd} + v(level)/2
binput_n sourcen 0 v = v(vdd)/2 + 0.1*v(vdd)/{vdd} - v(level)/2

.control
save all
tran 20p 560n 0 20p uic
listing e > expanded.txt
write stress.raw
.endc
.end
