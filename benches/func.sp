* Held samples at eight input levels
.include ../circuits/snotrack.spice
.include fixture.inc
.option method=gear reltol=1e-4
.ic v(xdut.xcore.cmc)=0.365 v(outp)={vdd/2} v(outn)={vdd/2}

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vclock clocksource 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)

* levels from -FS to +FS in an alternating order, one per track phase after four warm-up cycles;
* each level is set 5 ns after the previous sampling instant
vlevel level 0 pwl(0 0 180n 0 181n -0.4 230n -0.4 231n 0.4 280n 0.4 281n -0.28571 330n -0.28571
+ 331n 0.28571 380n 0.28571 381n -0.17143 430n -0.17143 431n 0.17143 480n 0.17143 481n -0.05714
+ 530n -0.05714 531n 0.05714)
binput_p sourcep 0 v = {vdd/2} + v(level)/2
binput_n sourcen 0 v = {vdd/2} - v(level)/2

.control
save v(outp) v(outn) v(level) v(xdut.xcore.vocm)
* run with a 100 ps step limit: against 50 ps it gave 0.4063 %FS, the same gain error and
* an offset within 0.1 uV at typ, in 70% of the time
tran 100p 620n 0 100p
let differential = v(outp) - v(outn)

* read the common mode at the first measured sample
let first = 25.05e-9 + 4*50e-9 + 22e-9
meas tran out_p find v(outp) at=$&first
meas tran out_n find v(outn) at=$&first
meas tran vocm_first find v(xdut.xcore.vocm) at=$&first
let cm_error = 1000*abs((out_p + out_n)/2 - vocm_first)
echo "cm_error_mv = $&cm_error"

* find the worst held-sample error against the level sampled, and sum for a straight-line fit
let worst = 0
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let index = 0
while index < 8
  let instant = first + index*50e-9
  let before = instant - 25e-9
  meas tran held find differential at=$&instant
  meas tran applied find v(level) at=$&before
  meas tran held_p find v(outp) at=$&instant
  meas tran held_n find v(outn) at=$&instant
  let error = 100*abs(held - applied)/0.8
  let common = (held_p + held_n)/2
  echo "level $&applied V held $&held V error $&error %FS common mode $&common V"
  if error > worst
    let worst = error
  end
  let sum_x = sum_x + applied
  let sum_y = sum_y + held
  let sum_xx = sum_xx + applied*applied
  let sum_xy = sum_xy + applied*held
  let index = index + 1
end
echo "error_pct = $&worst"

* fit held = gain*level + offset, and refer the offset to the input
let slope = (8*sum_xy - sum_x*sum_y)/(8*sum_xx - sum_x*sum_x)
let intercept = (sum_y - slope*sum_x)/8
let gain_error = 100*(slope - 1)
let offset = 1000*intercept/slope
echo "gain_error_pct = $&gain_error"
echo "offset_mv = $&offset"
.endc
.end
