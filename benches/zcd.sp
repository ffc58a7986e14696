* Comparator delay and stored offset at two slopes
.include ../circuits/snotrack_lpf.spice
.include ../circuits/snotrack_zcd.spice
.option method=gear reltol=1e-4
.param step=1n
.csparam limit={step}

* slopes at the zero crossing of a 10 kHz sine of 0.2 V and of 20 mV peak
.param steep={6.2831853e4*0.2}
.param shallow={6.2831853e4*0.02}

* Every ramp starts 2 us (4 tau) before its crossing. The steep triangle is the
* shallow one scaled by ten, so the filter moves both crossings alike.
.param lead=2u
.param start_shallow={shallow*lead}
.param start_steep={steep*lead}

* segment timing
* The store is made at the IF peak (0.2 V), as in the detector. The wait after it lets
* the filter settle within 1 uV of the ramp start before the first crossing.
.param wait_store=5.5u
.param wait_jump=1.5u
.param shallow1={100n + wait_store}
.param steep1={shallow1 + 4*lead + wait_jump}
.param length={steep1 + 4*lead}
.param store2={length + 1u}
.param shallow2={store2 + 100n + wait_store}
.param steep2={shallow2 + 4*lead + wait_jump}
.param finish={steep2 + 4*lead}
.csparam shallow1={shallow1}
.csparam steep1={steep1}
.csparam shallow2={shallow2}
.csparam steep2={steep2}
.csparam finish={finish}
.csparam lead={lead}

vsupply vdd 0 {vdd}
venable en 0 pwl(0 {vdd} {finish + 300n} {vdd} {finish + 300.1n} 0)
vzero zero 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 {store2} 0 {store2 + 0.1n} {vdd}
+ {store2 + 100n} {vdd} {store2 + 100.1n} 0)

* input common mode, 0.54 V then 0.66 V
vcommon common 0 pwl(0 0.54 {length} 0.54 {length + 1n} 0.66)

* differential input: store, hold, shallow triangle, hold, steep triangle
vdifference difference 0 pwl(0 0.2 100n 0.2 101n {-start_shallow}
+ {shallow1} {-start_shallow} {shallow1 + 2*lead} {start_shallow}
+ {shallow1 + 4*lead} {-start_shallow} {shallow1 + 4*lead + 1n} {-start_steep}
+ {steep1} {-start_steep} {steep1 + 2*lead} {start_steep}
+ {steep1 + 4*lead} {-start_steep} {steep1 + 4*lead + 1n} 0.2
+ {store2 + 100n} 0.2 {store2 + 101n} {-start_shallow}
+ {shallow2} {-start_shallow} {shallow2 + 2*lead} {start_shallow}
+ {shallow2 + 4*lead} {-start_shallow} {shallow2 + 4*lead + 1n} {-start_steep}
+ {steep2} {-start_steep} {steep2 + 2*lead} {start_steep} {steep2 + 4*lead} {-start_steep})
bsourcep sourcep 0 v = v(common) + v(difference)/2
bsourcen sourcen 0 v = v(common) - v(difference)/2

* device under test behind the filter, zc loaded by its wire and the line input
xfilter sourcep sourcen inp inn 0 snotrack_lpf
xdut inp inn zero zc en vdd 0 snotrack_zcd
xwire_zc zc 0 cparasitic c=5f

.control
save v(inp) v(inn) v(zc) v(vdd) i(vsupply)
* Run at a 1 ns step limit: against 0.5 ns it gave a delay difference of 2.953 against
* 2.940 ns and an offset of 0.0960 against 0.0958 mV at typ, in 40% of the time.
let stop_time = finish + 800e-9
echo "step limit $&limit s, stop $&stop_time s"
tran $&limit $&stop_time 0 $&limit
let input = v(inp) - v(inn)
meas tran supply find v(vdd) at=1u
let half = supply/2

* measure each crossing against the zero crossing at the comparator pins
let worst_difference = 0
let worst_offset = 0
let failures = 0
let segment = 0
while segment < 2
  if segment = 0
    let base_shallow = shallow1
    let base_steep = steep1
    set label = 54
  else
    let base_shallow = shallow2
    let base_steep = steep2
    set label = 66
  end
  echo "measuring the crossings at a common mode of 0.{$label} V"
  let slope = 0
  while slope < 2
    if slope = 0
      let base = base_shallow
    else
      let base = base_steep
    end
    let peak = base + 2*lead
    let stop = base + 4*lead
    let pin_up = -1
    let pin_down = -1
    let zc_up = -1
    let zc_down = -1
    meas tran pin_up when input=0 rise=1 from=$&base to=$&peak
    meas tran pin_down when input=0 fall=1 from=$&peak to=$&stop
    meas tran zc_up when v(zc)=$&half rise=1 from=$&base to=$&stop
    meas tran zc_down when v(zc)=$&half fall=1 from=$&peak to=$&stop
    if pin_up < 0 or pin_down < 0 or zc_up < 0 or zc_down < 0
      echo "segment $&segment slope $&slope: a crossing was not found"
      let failures = failures + 1
    else
      let delay_up = (zc_up - pin_up)*1e9
      let delay_down = (zc_down - pin_down)*1e9
      let switch_up = -1
      let switch_down = -1
      meas tran switch_up find input at=$&zc_up
      meas tran switch_down find input at=$&zc_down
      let mean = (delay_up + delay_down)/2
      if slope = 0
        let mean_shallow = mean
        set name = shallow
        let offset = abs(switch_up + switch_down)/2*1000
        if offset > worst_offset
          let worst_offset = offset
        end
        let trip_up = switch_up*1e6
        let trip_down = switch_down*1e6
        echo "trip_up_shallow_{$label}_uv = $&trip_up"
        echo "trip_down_shallow_{$label}_uv = $&trip_down"
      else
        set name = steep
        let change = abs(mean - mean_shallow)
        if change > worst_difference
          let worst_difference = change
        end
      end
      echo "delay_up_{$name}_{$label}_ns = $&delay_up"
      echo "delay_down_{$name}_{$label}_ns = $&delay_down"
    end
    let slope = slope + 1
  end
  let segment = segment + 1
end

* read the supply current over the first shallow triangle and with en low
let on_to = shallow1 + 4*lead
meas tran supply_on avg i(vsupply) from=$&shallow1 to=$&on_to
let on_ua = -supply_on*1e6
echo "supply_on_ua = $&on_ua"
let off_from = finish + 500n
let off_to = finish + 800n
meas tran supply_off avg i(vsupply) from=$&off_from to=$&off_to
let off_na = -supply_off*1e9
meas tran zc_off find v(zc) at=$&off_to
let zc_off_mv = zc_off*1000

if failures = 0
  echo "delay_difference_ns = $&worst_difference"
  echo "offset_mv = $&worst_offset"
end
echo "supply_off_na = $&off_na"
echo "zc_off_mv = $&zc_off_mv"
.endc
.end
