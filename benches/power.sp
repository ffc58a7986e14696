* Supply power at 20 MS/s
.include ../circuits/snotrack.spice
.include fixture.inc
.option method=gear reltol=1e-4
.param step=200p
.csparam limit={step}
.ic v(xdut.xcore.cmc)=0.365 v(outp)={vdd/2} v(outn)={vdd/2}

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vclock clocksource 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
vtone_p sourcep 0 sin({vdd/2} 0.2 141.875meg 0 0 0)
vtone_n sourcen 0 sin({vdd/2} -0.2 141.875meg 0 0 0)

.control
save v(outp) v(outn) v(vdd) v(xdut.xcore.vocm) i(vsupply)
* Run at a 200 ps step limit: against 100 ps it gave 1.66329 against 1.66328 mW at typ, in 80%
* of the time.
tran $&limit 700n 0 $&limit

* read the common mode after the warm-up
let start = 200e-9
meas tran out_p find v(outp) at=$&start
meas tran out_n find v(outn) at=$&start
meas tran vocm_start find v(xdut.xcore.vocm) at=$&start
let cm_error = 1000*abs((out_p + out_n)/2 - vocm_start)
echo "cm_error_mv = $&cm_error"

* average the supply current over ten clock periods, the bench current included
meas tran supply avg i(vsupply) from=200n to=700n
meas tran supply_v avg v(vdd) from=200n to=700n
let power = -supply*supply_v*1000
echo "power_mw = $&power"
.endc
.end
