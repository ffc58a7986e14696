* Hold-mode feedthrough at 140 MHz
.include ../circuits/snotrack.spice
.include fixture.inc
.option method=gear reltol=1e-4
.param step=100p
.csparam limit={step}
.ic v(xdut.xcore.cmc)=0.365 v(outp)={vdd/2} v(outn)={vdd/2}

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* five cycles, then a hold from the falling edge at 225.05 ns to the end
vpulse clockpulse 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
bclock clocksource 0 v = time < 240n ? v(clockpulse) : 0

* full-scale 140 MHz tone
vtone_p sourcep 0 sin({vdd/2} 0.2 140meg 0 0 0)
vtone_n sourcen 0 sin({vdd/2} -0.2 140meg 0 0 0)

.control
save v(outp) v(outn) v(inp) v(inn) v(xdut.xcore.vocm)
* Run at a 100 ps step limit: against 50 ps it gave -93.339 against -93.359 dB at fast, in
* 67% of the time.
tran $&limit 330n 0 $&limit

* take ten tone periods, starting 25 ns into the hold
let start = 225.05e-9 + 25e-9
let stop = start + 10/140e6
let omega = 2*pi*140e6

meas tran out_p find v(outp) at=$&start
meas tran out_n find v(outn) at=$&start
meas tran vocm_held find v(xdut.xcore.vocm) at=$&start
let cm_error = 1000*abs((out_p + out_n)/2 - vocm_held)
echo "cm_error_mv = $&cm_error"

* find the amplitude of the 140 MHz component by correlation
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let output_sin = output*sin(omega*time)
let output_cos = output*cos(omega*time)
let input_sin = input*sin(omega*time)
let input_cos = input*cos(omega*time)
meas tran out_s integ output_sin from=$&start to=$&stop
meas tran out_c integ output_cos from=$&start to=$&stop
meas tran in_s integ input_sin from=$&start to=$&stop
meas tran in_c integ input_cos from=$&start to=$&stop
let span = stop - start
let out_amplitude = 2*sqrt(out_s^2 + out_c^2)/span
let in_amplitude = 2*sqrt(in_s^2 + in_c^2)/span
let ft = 20*log10(out_amplitude/in_amplitude)
echo "input $&in_amplitude V output $&out_amplitude V at 140 MHz"
echo "ft_db = $&ft"
.endc
.end
