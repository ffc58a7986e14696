* Power-down with en low
.include ../circuits/snotrack.spice
.include fixture.inc
.option method=gear reltol=1e-4
.ic v(xdut.xcore.cmc)=0.365 v(outp)={vdd/2} v(outn)={vdd/2}

vsupply vdd 0 {vdd}
venable en 0 0
vclock clocksource 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
vtone_p sourcep 0 sin({vdd/2} 0.2 141.875meg 0 0 0)
vtone_n sourcen 0 sin({vdd/2} -0.2 141.875meg 0 0 0)

.control
save v(ibias) v(vdd) i(vsupply)
tran 50p 300n 0 50p

* bench current shunted, mirrors off
meas tran ibias_node max v(ibias) from=100n to=300n
meas tran supply avg i(vsupply) from=100n to=300n
let current = -supply*1e6
echo "ibias_v = $&ibias_node"
echo "supply_ua = $&current"
.endc
.end
