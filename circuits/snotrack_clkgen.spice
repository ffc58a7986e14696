* Track-and-hold phase generator

.subckt snotrack_clkgen clk en phi1 phi1b phi1e phi2 phi2b vdd vss

* Every stack below has its static input next to the rail and its clocked
* input next to the output, and every weakly driven node carries a MIM load.
* Both keep each node within 30 mV of the rails at fast, where a clock edge
* of 20 to 60 ps would otherwise kick a floating or weak node 0.2 to 0.4 V
* past a rail through the gate-drain and channel capacitance it sees.

* clock input
* The falling clk edge starts the sampling path through this pull-up. At 0.13 um a PMOS
* loses 2.5% of its current per 2 nm of gate length, which the kit draws per device
* whatever its width, and that alone gave 0.7 ps of clkb spread. At 0.18 um it is 1.2%.
* A longer gate matches no better, because clkb slows, and its channel lifts clkb above
* vdd on the rising clk edge (1.42 V at fast with 0.26 um).
xi0n clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xi0p clkb clk vdd vdd sg13_lv_pmos w=20u l=0.18u ng=4
* drives the latch and the hold request only
xi1n clkbuf clkb vss vss sg13_lv_nmos w=1u l=0.13u
xi1p clkbuf clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
* 37 fF, holds the clkb kick on clkbuf under 30 mV
xcclkbuf clkbuf vss cap_cmim w=5u l=5u

* enable latch
* The latch is open while clk is low, so en can only start a track at a clk
* rising edge. xe4n clears enl as soon as en falls, so the gates below need
* only enl to park the phases.
xe0n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xe0p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xcenb enb vss cap_cmim w=3u l=3u

* enable hold-off
* The rise of en reaches the latch through an RC delay, 20.5 ns at fast and 70 C and
* 47.6 ns at slow_cold on the schematic, so no track starts in the first 20 ns after en,
* while the bias lines and vocm are still rising. A track that started 0.5 ns after en put
* 1.416 V on a CMFB switch (vstress at fast). A delay rather than a second latch keeps every
* operating point with en high enabled, whatever the clock level, and en falling still
* clears it at once through xq0n.
xq0p enr enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrdelay enr enwait vss rhigh w=0.5u l=150u
xcenwait enwait vss cap_cmim w=7u l=7u
xq0n enwait enb vss vss sg13_lv_nmos w=2u l=0.13u
* three inverters square the slow ramp, so the latch sees a sharp edge
xq1n enwait1 enwait vss vss sg13_lv_nmos w=0.5u l=0.13u
xq1p enwait1 enwait vdd vdd sg13_lv_pmos w=1u l=0.13u
xq2n enwait2 enwait1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xq2p enwait2 enwait1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xq3n enwaitb enwait2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xq3p enwaitb enwait2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xcenwaitb enwaitb vss cap_cmim w=3u l=3u

* clocked inverter, data at the rails
xe1n1 ena enwaitb vss vss sg13_lv_nmos w=0.5u l=0.13u
xe1n2 enl clkb ena vss sg13_lv_nmos w=0.5u l=0.13u
xe1p1 enc enwaitb vdd vdd sg13_lv_pmos w=1u l=0.13u
xe1p2 enl clkbuf enc vdd sg13_lv_pmos w=1u l=0.13u
xcena ena vss cap_cmim w=4u l=4u
* enc floats at vdd while clk is high and en falls
xcenc enc vss cap_cmim w=5u l=5u
* clear, overrides the keeper
xe4n enl enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xcenl enl vss cap_cmim w=3u l=3u
xe2n enlb enl vss vss sg13_lv_nmos w=0.5u l=0.13u
xe2p enlb enl vdd vdd sg13_lv_pmos w=1u l=0.13u
* weak keeper, closed while clk is high
xe3n1 eka enlb vss vss sg13_lv_nmos w=0.3u l=0.3u
xe3n2 enl clkbuf eka vss sg13_lv_nmos w=0.3u l=0.13u
xe3p1 ekc enlb vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xe3p2 enl clkb ekc vdd sg13_lv_pmos w=0.3u l=0.13u
xceka eka vss cap_cmim w=4u l=4u
xcekc ekc vss cap_cmim w=4u l=4u

* hold request
* clkbuf next to the output for a quick fall at the clk rising edge
xh0n1 hta enl vss vss sg13_lv_nmos w=2u l=0.13u
xh0n2 holdreq clkbuf hta vss sg13_lv_nmos w=2u l=0.13u
* Precharge hta to vdd while enl is low. Left floating, it would be kicked
* below ground when enl falls with clkbuf low.
xh0p4 hta enl vdd vdd sg13_lv_pmos w=1u l=0.13u
xchta hta vss cap_cmim w=3u l=3u
* small, the rise waits for phi1 anyway
xh0p1 holdreq clkbuf vdd vdd sg13_lv_pmos w=1u l=0.13u
xh0p3 holdreq enl vdd vdd sg13_lv_pmos w=1u l=0.13u
xcholdreq holdreq vss cap_cmim w=4u l=4u

* track block, low once phi2 is off
xm0n1 mga enl vss vss sg13_lv_nmos w=3u l=0.13u
xm0n2 trackblock phi2off mga vss sg13_lv_nmos w=3u l=0.13u
* precharge, as for hta
xm0p4 mga enl vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* small, the track start is not critical
xm0p2 trackblock enl vdd vdd sg13_lv_pmos w=1u l=0.13u
xm0p3 trackblock phi2off vdd vdd sg13_lv_pmos w=1u l=0.13u
xctrackblock trackblock vss cap_cmim w=4u l=4u

* phi1e driver
* Every phase driver is sized for the two channels of snotrack_dual, so the single
* channel gets faster edges from them.
* The sampling edge is two gates from the pin. clkb pulls phi1e low through a
* single NMOS, wide for its threshold matching and a fast edge into the S2 gates of
* both channels.
xn0n1 phi1e clkb vss vss sg13_lv_nmos w=32u l=0.13u ng=8
* holds phi1e low in hold and pulls it down when en falls
xn0n2 phi1e trackblock vss vss sg13_lv_nmos w=3u l=0.13u
* Series pull-up with trackblock next to vdd, so that n0a stays at vdd on the
* falling clk edge and phi1e does not kick trackblock.
xn0p1 n0a trackblock vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
* long, so that it fights the sampling edge less and matches better
xn0p2 phi1e clkb n0a vdd sg13_lv_pmos w=6u l=0.26u ng=2
* clamps n0a to ground while trackblock is high
xn0n3 n0a trackblock vss vss sg13_lv_nmos w=2u l=0.13u
xcn0a n0a vss cap_cmim w=5u l=5u
* 73 fF, holds phi1e when the sampler kicks it at track start, and holds the kick of
* clkb through the 32 um pull-down under 60 mV at fast in the single channel
xcphi1e phi1e vss cap_cmim w=7u l=7u

* phi1 delay
* MIM load sets phi1 about 0.33 ns after phi1e at fast
xd1n phi1dn phi1e vss vss sg13_lv_nmos w=0.5u l=0.13u
xd1p phi1dn phi1e vdd vdd sg13_lv_pmos w=1u l=0.13u
xcphi1dn phi1dn vss cap_cmim w=3u l=3u
xd2n phi1d phi1dn vss vss sg13_lv_nmos w=1.4u l=0.13u
xd2p phi1d phi1dn vdd vdd sg13_lv_pmos w=2.8u l=0.13u

* phi1 and phi1b drivers
* The always-on pass gate matches the extra inverter on the phi1 side, and
* leaves phi1b about 20 ps ahead of phi1.
* predriver, fanout of four
xa1n phi1n phi1d vss vss sg13_lv_nmos w=2u l=0.13u
xa1p phi1n phi1d vdd vdd sg13_lv_pmos w=4u l=0.13u
* 180 fF, phi1 of two channels
xa2n phi1 phi1n vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xa2p phi1 phi1n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
* delay match for phi1b
xt1n phi1pass vdd phi1d vss sg13_lv_nmos w=4u l=0.13u
xt1p phi1pass vss phi1d vdd sg13_lv_pmos w=8u l=0.13u
* 220 fF, phi1b of two channels
xb2n phi1b phi1pass vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xb2p phi1b phi1pass vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4

* phi1 off sense
* MIM load adds dead time before phi2 and holds the holdb kick
xf0n phi1off phi1 vss vss sg13_lv_nmos w=1u l=0.13u
xf0p phi1off phi1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xcphi1off phi1off vss cap_cmim w=5u l=5u

* hold gate, low once phi1 is off and hold is requested
* small, drives one predriver
xg0n1 n2a holdreq vss vss sg13_lv_nmos w=2u l=0.13u
xg0n2 holdb phi1off n2a vss sg13_lv_nmos w=1u l=0.13u
xg0p1 holdb holdreq vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xg0p2 holdb phi1off vdd vdd sg13_lv_pmos w=1u l=0.13u
xcn2a n2a vss cap_cmim w=3u l=3u
xcholdb holdb vss cap_cmim w=3u l=3u

* phi2 and phi2b drivers
* splits into the phi2 predriver and the phi2b pass gate
xc1n phi2d holdb vss vss sg13_lv_nmos w=3u l=0.13u
xc1p phi2d holdb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
* predriver, fanout of four
xc2n phi2n phi2d vss vss sg13_lv_nmos w=4u l=0.13u
xc2p phi2n phi2d vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* 660 fF of S3 gates in two channels
xc3n phi2 phi2n vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xc3p phi2 phi2n vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
* delay match for phi2b
xt2n phi2pass vdd phi2d vss sg13_lv_nmos w=4u l=0.13u
xt2p phi2pass vss phi2d vdd sg13_lv_pmos w=8u l=0.13u
* 680 fF of S3 gates in two channels
xd3n phi2b phi2pass vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xd3p phi2b phi2pass vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8

* phi2 off sense
* MIM loads hold phi1e about 0.45 ns behind phi2 at fast
xf1n phi2offb phi2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xf1p phi2offb phi2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xcphi2offb phi2offb vss cap_cmim w=4u l=4u
xf2n phi2off phi2offb vss vss sg13_lv_nmos w=1u l=0.13u
xf2p phi2off phi2offb vdd vdd sg13_lv_pmos w=2u l=0.13u
xcphi2off phi2off vss cap_cmim w=4u l=4u

.ends snotrack_clkgen
