* Delay line calibration and launch
.include ../circuits/snotrack_tdl.spice
.option method=gear reltol=1e-4
.param step=100p
.param launch=163.7n
.csparam limit={step}
.csparam launch={launch}
.csparam half={vdd/2}

vsupply vdd 0 {vdd}

* enable, launch and calibration
* The zc edge comes 124 ns after en, once the bias lines have settled, and 46.3 ns
* ahead of the next clk edge, so the launch lands mid-line at every corner.
venable en 0 pwl(0 0 40n 0 40.1n {vdd})
vclock clk 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
vzc zc 0 pwl(0 0 {launch} 0 {launch + 50p} {vdd})
vcal cal 0 pwl(0 0 310.5n 0 310.6n {vdd})

xdut zc clk cal
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39
+ tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49
+ tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59
+ tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69
+ tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79
+ en vdd 0 snotrack_tdl

* latch inputs
xload0 tap0 0 cparasitic c=2f
xload1 tap1 0 cparasitic c=2f
xload2 tap2 0 cparasitic c=2f
xload3 tap3 0 cparasitic c=2f
xload4 tap4 0 cparasitic c=2f
xload5 tap5 0 cparasitic c=2f
xload6 tap6 0 cparasitic c=2f
xload7 tap7 0 cparasitic c=2f
xload8 tap8 0 cparasitic c=2f
xload9 tap9 0 cparasitic c=2f
xload10 tap10 0 cparasitic c=2f
xload11 tap11 0 cparasitic c=2f
xload12 tap12 0 cparasitic c=2f
xload13 tap13 0 cparasitic c=2f
xload14 tap14 0 cparasitic c=2f
xload15 tap15 0 cparasitic c=2f
xload16 tap16 0 cparasitic c=2f
xload17 tap17 0 cparasitic c=2f
xload18 tap18 0 cparasitic c=2f
xload19 tap19 0 cparasitic c=2f
xload20 tap20 0 cparasitic c=2f
xload21 tap21 0 cparasitic c=2f
xload22 tap22 0 cparasitic c=2f
xload23 tap23 0 cparasitic c=2f
xload24 tap24 0 cparasitic c=2f
xload25 tap25 0 cparasitic c=2f
xload26 tap26 0 cparasitic c=2f
xload27 tap27 0 cparasitic c=2f
xload28 tap28 0 cparasitic c=2f
xload29 tap29 0 cparasitic c=2f
xload30 tap30 0 cparasitic c=2f
xload31 tap31 0 cparasitic c=2f
xload32 tap32 0 cparasitic c=2f
xload33 tap33 0 cparasitic c=2f
xload34 tap34 0 cparasitic c=2f
xload35 tap35 0 cparasitic c=2f
xload36 tap36 0 cparasitic c=2f
xload37 tap37 0 cparasitic c=2f
xload38 tap38 0 cparasitic c=2f
xload39 tap39 0 cparasitic c=2f
xload40 tap40 0 cparasitic c=2f
xload41 tap41 0 cparasitic c=2f
xload42 tap42 0 cparasitic c=2f
xload43 tap43 0 cparasitic c=2f
xload44 tap44 0 cparasitic c=2f
xload45 tap45 0 cparasitic c=2f
xload46 tap46 0 cparasitic c=2f
xload47 tap47 0 cparasitic c=2f
xload48 tap48 0 cparasitic c=2f
xload49 tap49 0 cparasitic c=2f
xload50 tap50 0 cparasitic c=2f
xload51 tap51 0 cparasitic c=2f
xload52 tap52 0 cparasitic c=2f
xload53 tap53 0 cparasitic c=2f
xload54 tap54 0 cparasitic c=2f
xload55 tap55 0 cparasitic c=2f
xload56 tap56 0 cparasitic c=2f
xload57 tap57 0 cparasitic c=2f
xload58 tap58 0 cparasitic c=2f
xload59 tap59 0 cparasitic c=2f
xload60 tap60 0 cparasitic c=2f
xload61 tap61 0 cparasitic c=2f
xload62 tap62 0 cparasitic c=2f
xload63 tap63 0 cparasitic c=2f
xload64 tap64 0 cparasitic c=2f
xload65 tap65 0 cparasitic c=2f
xload66 tap66 0 cparasitic c=2f
xload67 tap67 0 cparasitic c=2f
xload68 tap68 0 cparasitic c=2f
xload69 tap69 0 cparasitic c=2f
xload70 tap70 0 cparasitic c=2f
xload71 tap71 0 cparasitic c=2f
xload72 tap72 0 cparasitic c=2f
xload73 tap73 0 cparasitic c=2f
xload74 tap74 0 cparasitic c=2f
xload75 tap75 0 cparasitic c=2f
xload76 tap76 0 cparasitic c=2f
xload77 tap77 0 cparasitic c=2f
xload78 tap78 0 cparasitic c=2f
xload79 tap79 0 cparasitic c=2f

.control
save i(vsupply)
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9)
save v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19)
save v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29)
save v(tap30) v(tap31) v(tap32) v(tap33) v(tap34) v(tap35) v(tap36) v(tap37) v(tap38) v(tap39)
save v(tap40) v(tap41) v(tap42) v(tap43) v(tap44) v(tap45) v(tap46) v(tap47) v(tap48) v(tap49)
save v(tap50) v(tap51) v(tap52) v(tap53) v(tap54) v(tap55) v(tap56) v(tap57) v(tap58) v(tap59)
save v(tap60) v(tap61) v(tap62) v(tap63) v(tap64) v(tap65) v(tap66) v(tap67) v(tap68) v(tap69)
save v(tap70) v(tap71) v(tap72) v(tap73) v(tap74) v(tap75) v(tap76) v(tap77) v(tap78) v(tap79)

* run to the fourth clk edge after cal rises
* At typ, a 100 ps step limit gave a stage delay of 0.9413 ns, F = 52 and a launch error of
* -0.16 taps, and 50 ps gave 0.9389 ns, F = 52 and -0.29 taps in 1.3 times the time.
echo "step limit $&limit s"
tran $&limit 511n 0 $&limit

* measure the supply in power-down, idle and calibration
meas tran supply_off avg i(vsupply) from=12n to=34n
meas tran supply_idle avg i(vsupply) from=130n to=160n
meas tran supply_cal avg i(vsupply) from=410n to=510n
let off = -supply_off*1e9
let idle = -supply_idle*1e6
let calibrating = -supply_cal*1e6
echo "current_off_na = $&off"
echo "current_idle_ua = $&idle"
echo "current_cal_ua = $&calibrating"

* time the launched edge along the line
let zc_time = launch + 25p
let tap0_time = -1
let tap79_time = -1
meas tran tap0_time when v(tap0)=$&half fall=1 td=$&launch
meas tran tap79_time when v(tap79)=$&half rise=1 td=$&launch
meas tran tap39_time when v(tap39)=$&half rise=1 td=$&launch
meas tran tap40_time when v(tap40)=$&half fall=1 td=$&launch
meas tran tap41_time when v(tap41)=$&half rise=1 td=$&launch
let timed = 0
if tap0_time gt 0
  if tap79_time gt 0
    let timed = 1
  end
end
if timed eq 1
  let delay = (tap79_time - tap0_time)/79
  let fall_delay = tap40_time - tap39_time
  let rise_delay = tap41_time - tap40_time
  let skew = 100*(rise_delay - fall_delay)/delay
  let transit = (tap79_time - zc_time)*1e9
  let delay_ns = delay*1e9
  let span = 80*delay/50n
  echo "stage_delay_ns = $&delay_ns"
  echo "stage_skew_pct = $&skew"
  echo "transit_ns = $&transit"
  echo "span_periods = $&span"
else
  echo "the launched edge did not reach tap79"
end

* read the launch word at the next clk edge, inversion undone
let read_time = 210n
let bits = vector(80)
let tap = 0
while tap lt 80
  meas tran tap_level find v(tap$&tap) at=$&read_time
  let bits[tap] = tap_level gt half
  if floor(tap/2)*2 eq tap
    let bits[tap] = 1 - bits[tap]
  end
  let tap = tap + 1
end

* count the taps passed and those off the thermometer code
let taps_passed = floor(mean(bits)*80 + 0.5)
let launch_bubbles = 0
let tap = 0
while tap lt 80
  let ideal = tap lt taps_passed
  let launch_bubbles = launch_bubbles + abs(bits[tap] - ideal)
  let tap = tap + 1
end
echo "launch word: $&taps_passed taps passed, $&launch_bubbles out of order"
if timed eq 1
  let expected = (read_time - zc_time)/delay
  let launch_error = taps_passed - expected
  echo "launch word: $&expected taps expected"
  echo "launch_error_taps = $&launch_error"
end

* read the calibration word four periods after cal rose
let read_time = 510n
let tap = 0
while tap lt 80
  meas tran tap_level find v(tap$&tap) at=$&read_time
  let bits[tap] = tap_level gt half
  if floor(tap/2)*2 eq tap
    let bits[tap] = 1 - bits[tap]
  end
  let tap = tap + 1
end

* list where the word changes level
let changes = vector(80)
let count = 0
let tap = 1
while tap lt 80
  if bits[tap] ne bits[tap - 1]
    let changes[count] = tap
    let count = count + 1
  end
  let tap = tap + 1
end

* drop bubbles, then take F at the first fall after a rise
* Every true run is at least 16 taps long except the one cut off at tap79, so a run
* of up to three taps at the start or between two changes is a bubble.
let cal_bubbles = 0
let rose = 0
let period_taps = -1
let index = 0
if count gt 0
  if changes[0] lt 4
    let cal_bubbles = changes[0]
    let index = 1
  end
end
while index lt count
  let position = changes[index]
  let paired = 0
  if index + 1 lt count
    if changes[index + 1] - position lt 4
      let paired = 1
    end
  end
  if paired eq 1
    let cal_bubbles = cal_bubbles + changes[index + 1] - position
    let index = index + 2
  else
    if bits[position] eq 1
      let rose = 1
    else
      if rose eq 1
        if period_taps lt 0
          let period_taps = position
        end
      end
    end
    let index = index + 1
  end
end
echo "calibration word: $&count changes, $&cal_bubbles out of order"
if period_taps gt 0
  echo "taps_per_period = $&period_taps"
else
  echo "the calibration word holds no rising clk edge"
end
let out_of_order = launch_bubbles + cal_bubbles
echo "taps_out_of_order = $&out_of_order"
.endc
.end
