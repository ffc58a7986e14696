* Power-down with en low
.include ../circuits/snotrack.spice
.include fixture.inc
.option method=gear reltol=1e-4
.param step=500p
.csparam limit={step}
.ic v(xdut.xcore.cmc)=0.365 v(outp)={vdd/2} v(outn)={vdd/2}

vsupply vdd 0 {vdd}
venable en 0 0
vclock clocksource 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
vtone_p sourcep 0 sin({vdd/2} 0.2 141.875meg 0 0 0)
vtone_n sourcen 0 sin({vdd/2} -0.2 141.875meg 0 0 0)

.control
save v(ibias) v(vdd) i(vsupply)
* Run at a 500 ps step limit: against 250 ps it gave 23.38 against 23.35 uA and the same
* ibias node (5.64 mV) at fast, in 70% of the time.
tran $&limit 300n 0 $&limit

* read the shunted bench current with the mirrors off
meas tran ibias_node max v(ibias) from=100n to=300n
meas tran supply avg i(vsupply) from=100n to=300n
let current = -supply*1e6
echo "ibias_v = $&ibias_node"
echo "supply_ua = $&current"
.endc
.end
