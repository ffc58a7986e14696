* Clock phases into the switch gates
.include circuits/snotrack_clkgen.spice
.include circuits/snotrack_switches.spice
.option method=gear reltol=1e-4
.param vmid={vdd/2}
.param vin=0.2

* supplies, the generator on its own source
vdd vdd 0 {vdd}
vddg vddg 0 {vdd}
vss vss 0 0

* 20 MHz clock through 50 ohm, rising at 20, 70 and 120 ns
vclk clks 0 pulse(0 {vdd} 20n 100p 100p 24.9n 50n)
rclk clks clk 50

* en parked until 55 ns, then running
ven en 0 pwl(0 0 55n 0 55.1n {vdd})

xgen clk en phi1 phi1b phi1e phi2 phi2b vddg vss snotrack_clkgen

* switches with the sampling capacitors, a nodes and outputs held
xsw ap an xp xn outp outn vcmi phi1 phi1b phi1e phi2 phi2b vdd vss snotrack_switches
vap ap 0 {vmid+vin}
van an 0 {vmid-vin}
voutp outp 0 {vmid}
voutn outn 0 {vmid}
vcmi vcmi 0 0.25
xcsp ap xp cap_cmim w=18.2u l=18.2u
xcsn an xn cap_cmim w=18.2u l=18.2u

* bootstrap, CMFB and wire loads
xc1 phi1 0 cap_cmim w=5.77u l=5.77u
xc1b phi1b 0 cap_cmim w=6.83u l=6.83u
xc1e phi1e 0 cap_cmim w=2.58u l=2.58u
xc2 phi2 0 cap_cmim w=4.47u l=4.47u
xc2b phi2b 0 cap_cmim w=4.47u l=4.47u

.control
save vdd clk en phi1 phi1b phi1e phi2 phi2b xp xn i(vddg)
echo "running 150 ns transient"
tran 2p 150n 0 5p
let vh = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v20 = v(vdd)[0]*0.2
let v80 = v(vdd)[0]*0.8
let v90 = v(vdd)[0]*0.9

* check the parked levels while clk toggles
meas tran park_phi1_max max v(phi1) from=5n to=54n
meas tran park_phi1e_max max v(phi1e) from=5n to=54n
meas tran park_phi1b_min min v(phi1b) from=5n to=54n
meas tran park_phi2_min min v(phi2) from=5n to=54n
meas tran park_phi2b_max max v(phi2b) from=5n to=54n

* time the phases after the falling clk edge at 95 ns
meas tran e_fall when v(clk)=vh fall=2
meas tran p1e_fall when v(phi1e)=vh fall=1
meas tran p1_fall when v(phi1)=vh fall=1
meas tran p1b_rise when v(phi1b)=vh rise=1
meas tran p2_rise when v(phi2)=vh rise=1
meas tran p2b_fall when v(phi2b)=vh fall=1
let phi1e_fall_ns = (p1e_fall-e_fall)*1e9
let phi1_fall_ns = (p1_fall-e_fall)*1e9
let phi1b_rise_ns = (p1b_rise-e_fall)*1e9
let phi2_rise_ns = (p2_rise-e_fall)*1e9
let phi2b_fall_ns = (p2b_fall-e_fall)*1e9
echo "phi1e_fall_ns = $&phi1e_fall_ns"
echo "phi1_fall_ns = $&phi1_fall_ns"
echo "phi1b_rise_ns = $&phi1b_rise_ns"
echo "phi2_rise_ns = $&phi2_rise_ns"
echo "phi2b_fall_ns = $&phi2b_fall_ns"

* time the phases after the rising clk edge at 120 ns
meas tran e_rise when v(clk)=vh rise=3
meas tran p2_fall when v(phi2)=vh fall=2
meas tran p2b_rise when v(phi2b)=vh rise=2
meas tran p1e_rise when v(phi1e)=vh rise=2
meas tran p1_rise when v(phi1)=vh rise=2
meas tran p1b_fall when v(phi1b)=vh fall=2
let phi2_fall_ns = (p2_fall-e_rise)*1e9
let phi2b_rise_ns = (p2b_rise-e_rise)*1e9
let phi1e_rise_ns = (p1e_rise-e_rise)*1e9
let phi1_rise_ns = (p1_rise-e_rise)*1e9
let phi1b_fall_ns = (p1b_fall-e_rise)*1e9
echo "phi2_fall_ns = $&phi2_fall_ns"
echo "phi2b_rise_ns = $&phi2b_rise_ns"
echo "phi1e_rise_ns = $&phi1e_rise_ns"
echo "phi1_rise_ns = $&phi1_rise_ns"
echo "phi1b_fall_ns = $&phi1b_fall_ns"

* measure the sampling edge from 80 to 20 percent
meas tran t80 when v(phi1e)=v80 fall=1
meas tran t20 when v(phi1e)=v20 fall=1
let phi1e_edge_ps = (t20-t80)*1e12
echo "phi1e_edge_ps = $&phi1e_edge_ps"

* dead times between the 10 and 90 percent points
meas tran a1 when v(phi1)=v10 fall=1
meas tran a1b when v(phi1b)=v90 rise=1
meas tran a2 when v(phi2)=v10 rise=1
meas tran a2b when v(phi2b)=v90 fall=1
meas tran b2 when v(phi2)=v10 fall=2
meas tran b2b when v(phi2b)=v90 rise=2
meas tran b1e when v(phi1e)=v10 rise=2
meas tran b1 when v(phi1)=v10 rise=2
meas tran b1b when v(phi1b)=v90 fall=2
let track_end = a1
if a1b > track_end
  let track_end = a1b
end
let hold_start = a2
if a2b < hold_start
  let hold_start = a2b
end
let hold_end = b2
if b2b > hold_end
  let hold_end = b2b
end
let track_start = b1e
if b1 < track_start
  let track_start = b1
end
if b1b < track_start
  let track_start = b1b
end
let gap_hold_ps = (hold_start-track_end)*1e12
let gap_track_ps = (track_start-hold_end)*1e12
echo "gap_hold_ps = $&gap_hold_ps"
echo "gap_track_ps = $&gap_track_ps"

* measure the S2 pedestal on the held top plates
meas tran vxp_held find v(xp) at=97n
meas tran vxn_held find v(xn) at=97n
let s2_pedestal_mv = ((vxp_held+vxn_held)/2-0.25)*1e3
let s2_pedestal_diff_mv = (vxp_held-vxn_held)*1e3
echo "s2_pedestal_mv = $&s2_pedestal_mv"
echo "s2_pedestal_diff_mv = $&s2_pedestal_diff_mv"

* average the generator supply over one period
meas tran ig avg i(vddg) from=95n to=145n
let idd_ua = -ig*1e6
let power_uw = idd_ua*v(vdd)[0]
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
.endc
.end
