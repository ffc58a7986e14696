* Hold settling of a full-scale step
.include ../circuits/snotrack.spice
.include fixture.inc
.option method=gear reltol=1e-4
.param step=100p
.csparam limit={step}
.ic v(xdut.xcore.cmc)=0.365 v(outp)={vdd/2} v(outn)={vdd/2}

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* six cycles, then the hold after the falling edge at 275.05 ns is stretched to 300 ns
vpulse clockpulse 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
bclock clocksource 0 v = time < 290n ? v(clockpulse) : 0

* samples alternate between -FS and +FS, the last one +FS; levels move 5 ns after each sampling instant
vsteps steps 0 pulse(-0.4 0.4 30n 1n 1n 49n 100n)
blevel level 0 v = time < 281n ? v(steps) : 0.4
binput_p sourcep 0 v = {vdd/2} + v(level)/2
binput_n sourcen 0 v = {vdd/2} - v(level)/2

.control
save v(outp) v(outn) v(xdut.xcore.vocm)
* Run at a 100 ps step limit: against 50 ps it gave 13.015 against 13.021 ns at slow, in 70%
* of the time.
tran $&limit 580n 0 $&limit
let differential = v(outp) - v(outn)

let edge = 275.05e-9
let final_time = edge + 300e-9
let converter = edge + 22e-9

* read the common mode when the converter samples
meas tran out_p find v(outp) at=$&converter
meas tran out_n find v(outn) at=$&converter
meas tran vocm_held find v(xdut.xcore.vocm) at=$&converter
let cm_error = 1000*abs((out_p + out_n)/2 - vocm_held)
echo "cm_error_mv = $&cm_error"

* find the last entry into the 0.8 mV band around the final value
meas tran final find differential at=$&final_time
let error = abs(v(outp) - v(outn) - final)
meas tran entered when error=0.8m cross=last from=$&edge to=$&final_time
let settle = (entered - edge)*1e9
echo "final $&final V"
echo "settle_ns = $&settle"

* write the held output around the step for the datasheet
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt differential
.endc
.end
