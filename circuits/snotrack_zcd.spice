* Zero-crossing comparator

.subckt snotrack_zcd inp inn zero zc en vdd vss

* bias
* The reference hangs from en, so every tail current stops when en is low.
* 430 kohm sets 1.9 uA at typ, and the long diode matches the 1 um tails.
xrbias en bias vss rhigh w=0.5u l=144u
xbias bias bias vss vss sg13_lv_nmos w=2u l=1u

* store sequence
* minimum size, they drive only switch gates
* The hold switches open on zero itself, the input leg one and two gates later.
xzeroin zerob zero vss vss sg13_lv_nmos w=0.5u l=0.13u
xzeroip zerob zero vdd vdd sg13_lv_pmos w=1u l=0.13u
xzerodn zerod zerob vss vss sg13_lv_nmos w=0.5u l=0.13u
xzerodp zerod zerob vdd vdd sg13_lv_pmos w=1u l=0.13u

* input select
* While zero is high both first-stage gates sit on inp, so the inputs are never
* shorted and inn sees only the junction and gate charge of xseln. On the falling
* edge the inp leg opens before xseln closes, because the NMOS opens near vdd and
* xseln closes near vss. On the rising edge both legs conduct for part of one gate
* delay, which moves well under 1 fC between the filter outputs.
* small, each loads a single 4 fF gate
xselp gate zerod inp vss sg13_lv_nmos w=0.5u l=0.13u
xselq gate zerob inp vdd sg13_lv_pmos w=1u l=0.13u
xseln gate zerod inn vdd sg13_lv_pmos w=1u l=0.13u

* first stage
* weak inversion, so the tail keeps 0.2 V at 0.54 V input and 1.08 V supply
xm1p first_n inp tail1 vss sg13_lv_nmos w=4u l=0.5u
xm1n first_p gate tail1 vss sg13_lv_nmos w=4u l=0.5u
* 3.1 uA at typ
xtail1 tail1 bias vss vss sg13_lv_nmos w=3u l=1u
* 210 kohm, 0.5 V drop and a gain of 7 at typ
xload1p vdd first_p vss rhigh w=0.5u l=72u
xload1n vdd first_n vss rhigh w=0.5u l=72u

* offset correction pair
* Half the main tail current costs little first-stage gain and leaves a loop gain
* near 50 for the store. The pair offset itself is inside the loop.
xauxa first_n hold_a tailaux vss sg13_lv_nmos w=2u l=0.5u
xauxb first_p hold_b tailaux vss sg13_lv_nmos w=2u l=0.5u
xtailaux tailaux bias vss vss sg13_lv_nmos w=1.5u l=1u

* second stage
xm2a load_a first_p tail2 vss sg13_lv_nmos w=4u l=0.5u
xm2b load_b first_n tail2 vss sg13_lv_nmos w=4u l=0.5u
* 16 uA at typ sets the speed of amp, the slowest node. A cut at 60% of it with a
* smaller decision stage gave 10.6 ns of delay difference at slow_cold.
xtail2 tail2 bias vss vss sg13_lv_nmos w=10u l=1u
* wide and short for a small diode drop, which leaves the tail 0.28 V at slow_cold
xloada load_a load_a vdd vdd sg13_lv_pmos w=2.4u l=0.3u
xloadb load_b load_b vdd vdd sg13_lv_pmos w=2.4u l=0.3u
xmirrora sink load_a vdd vdd sg13_lv_pmos w=2.4u l=0.3u
xmirrorb amp load_b vdd vdd sg13_lv_pmos w=2.4u l=0.3u
* 0.5 um for mirror matching, same as xdecide
xsink sink sink vss vss sg13_lv_nmos w=1u l=0.5u
xsinkout amp sink vss vss sg13_lv_nmos w=1u l=0.5u

* offset store
* While zero is high the loop drives amp onto sink, which is the decision point,
* and the hold capacitors keep the correction on the pair above, whose gates never
* see the signal. Each switch is split, and its middle is pulled to vdd between
* stores. A single switch sees zero gate-source voltage whenever amp or sink swings
* to ground, and its 3 pA of leakage moved the stored offset by 60 uV at typ and
* 140 uV at fast in one 5 kHz period.
* The 500 kohm resistors slow the loop. amp sits at a rail when zero rises, and a
* direct path pulled 60 mV off the hold capacitor, which the loop had not recovered
* 100 ns later at slow_cold.
* minimum switches for the least injected charge
xstorea hold_a zero middle_a vss sg13_lv_nmos w=0.3u l=0.13u
xstoreb middle_a zero slow_a vss sg13_lv_nmos w=0.3u l=0.13u
xsettlea slow_a amp vss rhigh w=0.5u l=170u
xguarda middle_a zerod vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xstorec hold_b zero middle_b vss sg13_lv_nmos w=0.3u l=0.13u
xstored middle_b zero slow_b vss sg13_lv_nmos w=0.3u l=0.13u
xsettleb slow_b sink vss rhigh w=0.5u l=170u
xguardb middle_b zerod vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* 1 pF, 64 uV of kT/C and 0.1 mV of injection from the switches
xholda hold_a vss cap_cmim w=26u l=26u
xholdb hold_b vss cap_cmim w=26u l=26u

* decision stage
* a replica of the sink diode fed from load_a, so it trips where amp equals sink
xmirrorc decide load_a vdd vdd sg13_lv_pmos w=2.4u l=0.3u
xdecide decide amp vss vss sg13_lv_nmos w=1u l=0.5u

* Pull amp to vdd while en is low, so decide, drive1 and zc sit at a rail.
* minimum, it only holds a node
xpark amp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* output drivers
* zc drives the line input mux, a few fF
xdrive1n drive1 decide vss vss sg13_lv_nmos w=0.5u l=0.13u
xdrive1p drive1 decide vdd vdd sg13_lv_pmos w=1u l=0.13u
xdrive2n zc drive1 vss vss sg13_lv_nmos w=1u l=0.13u
xdrive2p zc drive1 vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends snotrack_zcd
