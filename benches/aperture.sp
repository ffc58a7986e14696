* Aperture skew between the two channels
.include ../circuits/snotrack_dual.spice
.option method=gear reltol=1e-4
.param step=80p
.param warmup=1
.csparam limit={step}
.csparam warmup={warmup}

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* one clock for both channels
* The clock starts low, so the operating point is the hold state with the enable latch
* open and every bootstrap capacitor charged, and one warm-up cycle is enough.
vclock clocksource 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclock clocksource clk 50

* 150 MHz, 7.5 periods a clock cycle, so the samples alternate between rising and
* falling zero crossings near the sampling instant, the first one rising
vtone_p sourcep 0 sin({vdd/2} 0.2 150meg 0 0 {-360*150e6*(25.2e-9 + warmup*50e-9)})
vtone_n sourcen 0 sin({vdd/2} -0.2 150meg 0 0 {-360*150e6*(25.2e-9 + warmup*50e-9)})

* channel a
rsource_ap sourcep inp_a 50
rsource_an sourcen inn_a 50
xload_ap outp_a 0 cap_cmim w=36.5u l=36.5u
xload_an outn_a 0 cap_cmim w=36.5u l=36.5u

* channel b
rsource_bp sourcep inp_b 50
rsource_bn sourcen inn_b 50
xload_bp outp_b 0 cap_cmim w=36.5u l=36.5u
xload_bn outn_b 0 cap_cmim w=36.5u l=36.5u

ibias_bench vdd ibias 20u
xdut inp_a inn_a inp_b inn_b outp_a outn_a outp_b outn_b clk en ibias vdd 0 snotrack_dual

.ic v(xdut.xa.cmc)=0.365 v(outp_a)={vdd/2} v(outn_a)={vdd/2}
.ic v(xdut.xb.cmc)=0.365 v(outp_b)={vdd/2} v(outn_b)={vdd/2}

.control
save v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(xdut.vocm)

* run to the last of six held samples
* The skew is a difference between two channels on one time grid, so the step limit
* moves it little. On seeds 1 to 3 at typ, 40 ps against 80 ps moved the skews by 0.005,
* 0.029 and 0.042 ps and their sigma from 0.156 to 0.177 ps, at 1.25 times the time.
let first = 25.05e-9 + warmup*50e-9 + 22e-9
let stop = first + 5*50e-9 + 1e-9
echo "step limit $&limit s, warm-up $&warmup cycles, stop $&stop s"
tran $&limit $&stop 0 $&limit
let difference = v(outp_a) - v(outn_a) - v(outp_b) + v(outn_b)

* read the common mode of the worse channel at the first measured sample
meas tran out_ap find v(outp_a) at=$&first
meas tran out_an find v(outn_a) at=$&first
meas tran out_bp find v(outp_b) at=$&first
meas tran out_bn find v(outn_b) at=$&first
meas tran vocm_first find v(xdut.vocm) at=$&first
let cm_error_a = 1000*abs((out_ap + out_an)/2 - vocm_first)
let cm_error_b = 1000*abs((out_bp + out_bn)/2 - vocm_first)
let cm_error = cm_error_a
if cm_error_b > cm_error_a
  let cm_error = cm_error_b
end
echo "channel a $&cm_error_a mV, channel b $&cm_error_b mV"
echo "cm_error_mv = $&cm_error"

* average the channel difference on rising and on falling slopes; offsets cancel in it
let rising = 0
let falling = 0
let index = 0
let on_rising = 1
while index < 6
  let instant = first + index*50e-9
  meas tran held find difference at=$&instant
  echo "sample $&index at $&instant s, difference $&held V"
  if on_rising = 1
    let rising = rising + held/3
  else
    let falling = falling + held/3
  end
  let on_rising = 1 - on_rising
  let index = index + 1
end
let slope = 2*pi*150e6*0.4
let skew = (rising - falling)/(2*slope)*1e12
echo "rising $&rising V falling $&falling V"
echo "skew_ps = $&skew"
.endc
.end
