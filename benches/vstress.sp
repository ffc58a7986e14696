* Device stress over power-up, enable and the track-start gap
.include ../circuits/snotrack.spice
.include fixture.inc
.option method=gear reltol=1e-4
.param enable_at=255n

* supply ramps in 100 ns, en rises at full supply at a chosen phase of the clock
vramp vdd 0 pwl(0 0 100n {vdd})
venable en 0 pwl(0 0 {enable_at} 0 {enable_at + 0.1n} {vdd})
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
listing e > expanded.txt

* Step en over one clock period, which is high from 250 to 275 ns and low to 300 ns,
* up to 1 ns before the rising clk edge at the source. Only the first run goes on into the
* tone. The others stop after the second hold, which starts at 425 ns at the latest, to
* keep the bench short.
* Run with a 50 ps step limit: against 20 ps it found the same worst device and value at
* fast (1.3788 V), each run within 0.1 mV, in half the time.
setplot const
let run = 1
foreach when 255n 270n 282n 294n 299n
  alterparam enable_at=$when
  reset
  if run = 1
    tran 50p 560n 0 50p uic
  else
    tran 50p 460n 0 50p uic
  end
  echo "en at $when, run $&run"
  set file = stress_$&run
  write {$file}.raw
  destroy all
  let run = run + 1
end
.endc
.end
