* Start-up from power-up and from a long disable
.include ../circuits/snotrack.spice
.include fixture.inc
* Run at a 400 ps step limit and a tolerance of 1e-3. Against 200 ps at 1e-4 that gave the same
* ready times at typ (347.05 ns) and slow_cold (397.05 ns), with the held samples after ready
* within 0.015 mV, in 42% and 45% of the time. 200 ps at 1e-3 gave the same at slow_cold.
.option method=gear reltol=1e-3
.param disabled=0 step=400p
.csparam limit={step}

* power-up: supply ramp of 100 ns from 0 V with en rising with it;
* long disable: full supply, en rising just after the clock edge at 100 ns
vramp vdd 0 pwl(0 {disabled*vdd} 100n {vdd})
vstep enstep 0 pwl(0 0 100.1n 0 100.2n {vdd})
benable en 0 v = {disabled} > 0.5 ? v(enstep) : v(vdd)
vpulse clockpulse 0 pulse(1 0 25n 100p 100p 24.9n 50n)
bclock clocksource 0 v = v(clockpulse)*v(vdd)

* half-scale samples of alternating sign around vdd/2
vpattern pattern 0 pulse(-0.2 0.2 30n 1n 1n 49n 100n)
binput_p sourcep 0 v = v(vdd)/2 + v(pattern)/2
binput_n sourcen 0 v = v(vdd)/2 - v(pattern)/2

* outputs leaked to the supply and the CMFB node leaked to ground after a long disable
.ic v(outp)={disabled*vdd} v(outn)={disabled*vdd} v(xdut.xcore.cmc)=0

.control
save v(outp) v(outn) v(pattern) v(xdut.xcore.vocm)
let worst = 0
let ready_found = 1
foreach case 0 1
  alterparam disabled=$case
  reset
  tran $&limit 1150n 0 $&limit uic
  let differential = v(outp) - v(outn)
  let start = 100.1e-9*$case

* Find the last wrong sample. The record ends one sample after 1000 ns from either start,
* which is the start-up limit, so a later start leaves no figure.
  let last_bad = -1
  let index = 0
  while index < 23
    let instant = 25.05e-9 + index*50e-9 + 22e-9
    let before = instant - 25e-9
    meas tran held find differential at=$&instant
    meas tran out_p find v(outp) at=$&instant
    meas tran out_n find v(outn) at=$&instant
    meas tran reference find v(xdut.xcore.vocm) at=$&instant
    meas tran applied find v(pattern) at=$&before
    let sample_error = abs(held - applied)
    let cm_error = abs((out_p + out_n)/2 - reference)
    if sample_error > 8e-3
      let last_bad = index
    end
    if cm_error > 10e-3
      let last_bad = index
    end
    let index = index + 1
  end

  if last_bad > 21
    echo "case $case: still wrong at the last sample"
    let ready_found = 0
  else
    let ready = (25.05e-9 + (last_bad + 1)*50e-9 + 22e-9 - start)*1e9
    echo "case $case: ready after $&ready ns"
    if ready > worst
      let worst = ready
    end
  end
end
if ready_found = 1
  echo "ready_ns = $&worst"
end
.endc
.end
