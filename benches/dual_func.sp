* Held samples of both channels at eight input levels
.include ../circuits/snotrack_dual.spice
.option method=gear reltol=1e-4
.ic v(xdut.xa.cmc)=0.365 v(outp_a)={vdd/2} v(outn_a)={vdd/2}
.ic v(xdut.xb.cmc)=0.365 v(outp_b)={vdd/2} v(outn_b)={vdd/2}
.param step=100p
.csparam limit={step}

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vclock clocksource 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
rclock clocksource clk 50
ibias_bench vdd ibias 20u

* levels from -FS to +FS in an alternating order, one per track phase after four warm-up cycles;
* each level is set 5 ns after the previous sampling instant
* Channel b takes the opposite level, so the two channels load the shared references in
* opposite directions.
vlevel level 0 pwl(0 0 180n 0 181n -0.4 230n -0.4 231n 0.4 280n 0.4 281n -0.28571 330n -0.28571
+ 331n 0.28571 380n 0.28571 381n -0.17143 430n -0.17143 431n 0.17143 480n 0.17143 481n -0.05714
+ 530n -0.05714 531n 0.05714)
binput_ap source_ap 0 v = {vdd/2} + v(level)/2
binput_an source_an 0 v = {vdd/2} - v(level)/2
binput_bp source_bp 0 v = {vdd/2} - v(level)/2
binput_bn source_bn 0 v = {vdd/2} + v(level)/2

* receiver outputs, 50 ohm per side
rsource_ap source_ap inp_a 50
rsource_an source_an inn_a 50
rsource_bp source_bp inp_b 50
rsource_bn source_bn inn_b 50

* converter inputs, 1 pF differential as 2 pF per side
xload_ap outp_a 0 cap_cmim w=36.5u l=36.5u
xload_an outn_a 0 cap_cmim w=36.5u l=36.5u
xload_bp outp_b 0 cap_cmim w=36.5u l=36.5u
xload_bn outn_b 0 cap_cmim w=36.5u l=36.5u

xdut inp_a inn_a inp_b inn_b outp_a outn_a outp_b outn_b clk en ibias vdd 0 snotrack_dual

.control
save v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(level) v(xdut.vocm)
* run with a 100 ps step limit: against 50 ps the worse channel read 0.0056 against
* 0.0061 %FS and the common mode 2.05 against 2.00 mV (typ), in 53% of the time
tran $&limit 620n 0 $&limit
let first = 25.05e-9 + 4*50e-9 + 22e-9
meas tran vocm_first find v(xdut.vocm) at=$&first

* measure channel a, then channel b with the level negated
let worst_error = 0
let worst_cm = 0
foreach sign 1 -1
  if $sign > 0
    set channel = a
  else
    set channel = b
  end
  let differential = v(outp_$channel) - v(outn_$channel)

  * common mode at the first measured sample
  meas tran out_p find v(outp_$channel) at=$&first
  meas tran out_n find v(outn_$channel) at=$&first
  let cm_error = 1000*abs((out_p + out_n)/2 - vocm_first)
  echo "channel $channel: common mode $&cm_error mV off vocm at the first sample"
  if cm_error > worst_cm
    let worst_cm = cm_error
  end

  * worst held-sample error against the level sampled
  let worst = 0
  let index = 0
  while index < 8
    let instant = first + index*50e-9
    let before = instant - 25e-9
    meas tran held find differential at=$&instant
    meas tran level_now find v(level) at=$&before
    let applied = $sign*level_now
    let error = 100*abs(held - applied)/0.8
    echo "channel $channel: level $&applied V held $&held V error $&error %FS"
    if error > worst
      let worst = error
    end
    let index = index + 1
  end
  echo "{$channel}_error_pct = $&worst"
  if worst > worst_error
    let worst_error = worst
  end
end

* print the worse channel
echo "error_pct = $&worst_error"
echo "cm_error_mv = $&worst_cm"
.endc
.end
