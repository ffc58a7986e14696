* Track-mode bandwidth of the sampler core alone
.include ../circuits/snotrack_switches.spice
.include ../circuits/snotrack_ota.spice
.include ../circuits/snotrack_bias.spice
.include ../circuits/snotrack_clkgen.spice
.option method=gear reltol=1e-4
.param omega=314159265.3589793 tone=0.01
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

* thirteen tones from 50 MHz to 3 GHz, 10 mV per side each, through 50 ohm per side
bsum tones 0 v = {tone}*(
+ sin(1*{omega}*time+0.0) + sin(4*{omega}*time+0.7) + sin(8*{omega}*time+2.8)
+ + sin(10*{omega}*time+0.017) + sin(12*{omega}*time+4.917) + sin(14*{omega}*time+4.934)
+ + sin(16*{omega}*time+0.068) + sin(20*{omega}*time+2.885) + sin(24*{omega}*time+0.819)
+ + sin(30*{omega}*time+0.153) + sin(40*{omega}*time+0.887) + sin(50*{omega}*time+3.021)
+ + sin(60*{omega}*time+0.272))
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
