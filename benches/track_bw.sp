* Track-mode bandwidth in transient
.include ../circuits/snotrack.spice
.include fixture.inc
.option method=gear reltol=1e-4
.ic v(xdut.xcore.cmc)=0.365 v(outp)={vdd/2} v(outn)={vdd/2}
.param omega=314159265.3589793 tone=0.01

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* three clock cycles, then track from 150 ns on
vpulse clockpulse 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
bclock clocksource 0 v = time < 160n ? v(clockpulse) : {vdd}

* thirteen tones from 50 MHz to 3 GHz, 10 mV per side each, spread in phase
bsum tones 0 v = {tone}*(
+ sin(1*{omega}*time+0.0) + sin(4*{omega}*time+0.7) + sin(8*{omega}*time+2.8)
+ + sin(10*{omega}*time+0.017) + sin(12*{omega}*time+4.917) + sin(14*{omega}*time+4.934)
+ + sin(16*{omega}*time+0.068) + sin(20*{omega}*time+2.885) + sin(24*{omega}*time+0.819)
+ + sin(30*{omega}*time+0.153) + sin(40*{omega}*time+0.887) + sin(50*{omega}*time+3.021)
+ + sin(60*{omega}*time+0.272))
binput_p sourcep 0 v = {vdd/2 + input_cm_shift} + v(tones)
binput_n sourcen 0 v = {vdd/2 + input_cm_shift} - v(tones)

.control
save v(sourcep) v(sourcen) v(xdut.xcore.ap) v(xdut.xcore.an) v(xdut.xcore.xp) v(xdut.xcore.xn)
tran 4p 200n 0 4p

* one 20 ns window holds whole periods of every tone
let start = 180e-9
let stop = 200e-9
let across = v(xdut.xcore.ap) - v(xdut.xcore.xp) - v(xdut.xcore.an) + v(xdut.xcore.xn)
let source = v(sourcep) - v(sourcen)
compose multiples values 1 4 8 10 12 14 16 20 24 30 40 50 60
let gains = vector(13)
let index = 0
while index < 13
  let omega_k = 2*pi*50e6*multiples[index]
  let across_s = across*sin(omega_k*time)
  let across_c = across*cos(omega_k*time)
  let source_s = source*sin(omega_k*time)
  let source_c = source*cos(omega_k*time)
  meas tran a_s integ across_s from=$&start to=$&stop
  meas tran a_c integ across_c from=$&start to=$&stop
  meas tran s_s integ source_s from=$&start to=$&stop
  meas tran s_c integ source_c from=$&start to=$&stop
  let gains[index] = sqrt(a_s^2 + a_c^2)/sqrt(s_s^2 + s_c^2)
  let index = index + 1
end

* first fall below -3 dB from the 50 MHz gain, interpolated in log frequency
let reference = gains[0]
let bandwidth = 0
let index = 1
while index < 13
  let relative = 20*log10(gains[index]/reference)
  let frequency = 50*multiples[index]
  echo "$&frequency MHz: $&relative dB"
  if bandwidth = 0
    if relative < -3.0103
      let previous = 20*log10(gains[index-1]/reference)
      let low = log10(50*multiples[index-1])
      let high = log10(frequency)
      let bandwidth = 10^(low + (high - low)*(-3.0103 - previous)/(relative - previous))
    end
  end
  let index = index + 1
end
if bandwidth > 0
  echo "bw_mhz = $&bandwidth"
else
  echo "track gain stays within 3 dB up to 3000 MHz"
end
.endc
.end
