* Track-and-hold phase generator

.subckt snotrack_clkgen clk en phi1 phi1b phi1e phi2 phi2b vdd vss

* clock input
* strong pull-up, the falling clk edge starts the sampling path
xi0n clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xi0p clkb clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
* minimum, drives the latch and the hold request only
xi1n clkbuf clkb vss vss sg13_lv_nmos w=1u l=0.13u
xi1p clkbuf clkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* enable latch
* The latch is open while clk is low, so en can only start a track at a clk
* rising edge. The gates below also take en itself, to park at once when en
* falls.
* minimum logic
xe0n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xe0p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
* minimum clocked inverter
xe1n1 ena clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xe1n2 enl enb ena vss sg13_lv_nmos w=0.5u l=0.13u
xe1p1 enc clkbuf vdd vdd sg13_lv_pmos w=1u l=0.13u
xe1p2 enl enb enc vdd sg13_lv_pmos w=1u l=0.13u
* minimum logic
xe2n enlb enl vss vss sg13_lv_nmos w=0.5u l=0.13u
xe2p enlb enl vdd vdd sg13_lv_pmos w=1u l=0.13u
* weak keeper, closed while clk is high
xe3n1 eka clkbuf vss vss sg13_lv_nmos w=0.3u l=0.13u
xe3n2 enl enlb eka vss sg13_lv_nmos w=0.3u l=0.3u
xe3p1 ekc clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xe3p2 enl enlb ekc vdd sg13_lv_pmos w=0.3u l=0.3u

* hold request
* three-high stack for a quick fall at the clk rising edge
xh0n1 hta clkbuf vss vss sg13_lv_nmos w=2u l=0.13u
xh0n2 htb en hta vss sg13_lv_nmos w=2u l=0.13u
xh0n3 holdreq enl htb vss sg13_lv_nmos w=2u l=0.13u
* small, the rise waits for phi1 anyway
xh0p1 holdreq clkbuf vdd vdd sg13_lv_pmos w=1u l=0.13u
xh0p2 holdreq en vdd vdd sg13_lv_pmos w=1u l=0.13u
xh0p3 holdreq enl vdd vdd sg13_lv_pmos w=1u l=0.13u

* track block, low once phi2 is off
* small, the track start is not critical
xm0n1 mga en vss vss sg13_lv_nmos w=1.5u l=0.13u
xm0n2 mgb enl mga vss sg13_lv_nmos w=1.5u l=0.13u
xm0n3 trackblock phi2off mgb vss sg13_lv_nmos w=1.5u l=0.13u
xm0p1 trackblock en vdd vdd sg13_lv_pmos w=1u l=0.13u
xm0p2 trackblock enl vdd vdd sg13_lv_pmos w=1u l=0.13u
xm0p3 trackblock phi2off vdd vdd sg13_lv_pmos w=1u l=0.13u

* phi1e driver
* The sampling edge is two gates from the pin. clkb pulls phi1e low through a
* single NMOS sized for a 25 ps edge into the S2 gates.
xn0n1 phi1e clkb vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* small, pulls down only when en falls
xn0n2 phi1e trackblock vss vss sg13_lv_nmos w=1u l=0.13u
* series pull-up, rise is not critical
xn0p1 n0a clkb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn0p2 phi1e trackblock n0a vdd sg13_lv_pmos w=6u l=0.13u ng=2

* phi1 delay
* long channels set phi1 0.37 ns after phi1e at typ, 0.27 ns at fast
xd1n phi1dn phi1e vss vss sg13_lv_nmos w=0.5u l=0.25u
xd1p phi1dn phi1e vdd vdd sg13_lv_pmos w=1u l=0.25u
xd2n phi1d phi1dn vss vss sg13_lv_nmos w=0.7u l=0.25u
xd2p phi1d phi1dn vdd vdd sg13_lv_pmos w=1.4u l=0.25u

* phi1 and phi1b drivers
* The always-on pass gate matches the extra inverter on the phi1 side, and
* leaves phi1b about 20 ps ahead of phi1.
* predriver, fanout of four
xa1n phi1n phi1d vss vss sg13_lv_nmos w=1u l=0.13u
xa1p phi1n phi1d vdd vdd sg13_lv_pmos w=2u l=0.13u
* 90 fF load, 60 ps edges
xa2n phi1 phi1n vss vss sg13_lv_nmos w=3u l=0.13u
xa2p phi1 phi1n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
* delay match for phi1b
xt1n phi1pass vdd phi1d vss sg13_lv_nmos w=2u l=0.13u
xt1p phi1pass vss phi1d vdd sg13_lv_pmos w=4u l=0.13u
* 110 fF load, 60 ps edges
xb2n phi1b phi1pass vss vss sg13_lv_nmos w=4u l=0.13u
xb2p phi1b phi1pass vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* phi1 off sense
* long channels add about 0.1 ns of dead time before phi2
xf0n phi1off phi1 vss vss sg13_lv_nmos w=0.5u l=0.4u
xf0p phi1off phi1 vdd vdd sg13_lv_pmos w=1u l=0.4u

* hold gate, low once phi1 is off and hold is requested
* small, drives one predriver
xg0n1 n2a holdreq vss vss sg13_lv_nmos w=2u l=0.13u
xg0n2 holdb phi1off n2a vss sg13_lv_nmos w=2u l=0.13u
xg0p1 holdb holdreq vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xg0p2 holdb phi1off vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* phi2 and phi2b drivers
* splits into the phi2 predriver and the phi2b pass gate
xc1n phi2d holdb vss vss sg13_lv_nmos w=1.5u l=0.13u
xc1p phi2d holdb vdd vdd sg13_lv_pmos w=3u l=0.13u
* predriver, fanout of four
xc2n phi2n phi2d vss vss sg13_lv_nmos w=2u l=0.13u
xc2p phi2n phi2d vdd vdd sg13_lv_pmos w=4u l=0.13u
* 330 fF of S3 gates, 100 ps edges
xc3n phi2 phi2n vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xc3p phi2 phi2n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
* delay match for phi2b
xt2n phi2pass vdd phi2d vss sg13_lv_nmos w=2u l=0.13u
xt2p phi2pass vss phi2d vdd sg13_lv_pmos w=4u l=0.13u
* 340 fF of S3 gates, 100 ps edges
xd3n phi2b phi2pass vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xd3p phi2b phi2pass vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4

* phi2 off sense
* long channels hold phi1e 0.3 ns behind phi2 at fast
xf1n phi2offb phi2b vss vss sg13_lv_nmos w=0.5u l=0.6u
xf1p phi2offb phi2b vdd vdd sg13_lv_pmos w=1u l=0.6u
xf2n phi2off phi2offb vss vss sg13_lv_nmos w=0.5u l=0.6u
xf2p phi2off phi2offb vdd vdd sg13_lv_pmos w=1u l=0.6u

.ends snotrack_clkgen
