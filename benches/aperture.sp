* Aperture skew between two instances
.include ../circuits/snotrack.spice
.option method=gear reltol=1e-4
.param step=80p
.param warmup=1
.csparam limit={step}
.csparam warmup={warmup}

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* one clock for both instances
* The clock starts low, so the operating point is the hold state with the enable latch
* open and every bootstrap capacitor charged, and one warm-up cycle is enough.
vclock clocksource 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclock clocksource clk 50

* 150 MHz, 7.5 periods a clock cycle, so the samples alternate between rising and
* falling zero crossings near the sampling instant, the first one rising
vtone_p sourcep 0 sin({vdd/2} 0.2 150meg 0 0 {-360*150e6*(25.2e-9 + warmup*50e-9)})
vtone_n sourcen 0 sin({vdd/2} -0.2 150meg 0 0 {-360*150e6*(25.2e-9 + warmup*50e-9)})

* first instance
rsource_1p sourcep inp1 50
rsource_1n sourcen inn1 50
ibias_1 vdd ibias1 20u
xload_1p outp1 0 cap_cmim w=36.5u l=36.5u
xload_1n outn1 0 cap_cmim w=36.5u l=36.5u
xdut1 inp1 inn1 outp1 outn1 clk en ibias1 vdd 0 snotrack

* second instance
rsource_2p sourcep inp2 50
rsource_2n sourcen inn2 50
ibias_2 vdd ibias2 20u
xload_2p outp2 0 cap_cmim w=36.5u l=36.5u
xload_2n outn2 0 cap_cmim w=36.5u l=36.5u
xdut2 inp2 inn2 outp2 outn2 clk en ibias2 vdd 0 snotrack

.ic v(xdut1.xcore.cmc)=0.365 v(outp1)={vdd/2} v(outn1)={vdd/2}
.ic v(xdut2.xcore.cmc)=0.365 v(outp2)={vdd/2} v(outn2)={vdd/2}

.control
save v(outp1) v(outn1) v(outp2) v(outn2) v(xdut1.xcore.vocm)

* run to the last of six held samples
* The skew is a difference between two instances on one time grid, so the step limit
* moves it little: under 0.01 ps between 20 and 40 ps, and under 0.002 ps between 40 and
* 80 ps on seeds 1 to 3 at typ, where 80 ps takes 70% of the time.
let first = 25.05e-9 + warmup*50e-9 + 22e-9
let stop = first + 5*50e-9 + 1e-9
echo "step limit $&limit s, warm-up $&warmup cycles, stop $&stop s"
tran $&limit $&stop 0 $&limit
let difference = v(outp1) - v(outn1) - v(outp2) + v(outn2)

* common mode of the first instance at the first measured sample
meas tran out_p find v(outp1) at=$&first
meas tran out_n find v(outn1) at=$&first
meas tran vocm_first find v(xdut1.xcore.vocm) at=$&first
let cm_error = 1000*abs((out_p + out_n)/2 - vocm_first)
echo "cm_error_mv = $&cm_error"

* instance difference on rising and on falling slopes; offsets cancel in the difference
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
