* Track-and-hold switches S2 S3 S4

.subckt snotrack_switches ap an xp xn outp outn vcmi phi1 phi1b phi1e phi2 phi2b vdd vss

* S2 top-plate reset
* The xp-xn device carries most of the reset conductance and splits its channel
* charge equally between the two sides. The vcmi devices only set the common
* mode, so they are kept small to limit the pedestal and the x capacitance.
* 87 ohm xp to xn at slow_cold together with the vcmi pair
* Four separate devices, because the kit draws one gate length per device whatever its
* fingers, and the channel skew of snotrack_dual follows this device's resistance.
xs2d1 xp phi1e xn vss sg13_lv_nmos w=4.5u l=0.13u
xs2d2 xp phi1e xn vss sg13_lv_nmos w=4.5u l=0.13u
xs2d3 xp phi1e xn vss sg13_lv_nmos w=4.5u l=0.13u
xs2d4 xp phi1e xn vss sg13_lv_nmos w=4.5u l=0.13u
* 480 ohm to vcmi at slow_cold, settles over the track phase
xs2p xp phi1e vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2
xs2n xn phi1e vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2

* S3 hold feedback
* Each PMOS well is tied to the output side, because with the well at vdd the gate
* leaves a dead zone near mid supply at slow_cold. The well capacitance lands on the
* OTA output, and the drain faces the sampling node.
* About 500 ohm at slow_cold, a pole near 600 MHz in the hold loop. A wider gate
* injects enough charge at the end of hold to pull the floating a node below ground.
xs3np ap phi2 outp vss sg13_lv_nmos w=40u l=0.13u ng=8
xs3pp ap phi2b outp outp sg13_lv_pmos w=40u l=0.13u ng=8
xs3nn an phi2 outn vss sg13_lv_nmos w=40u l=0.13u ng=8
xs3pn an phi2b outn outn sg13_lv_pmos w=40u l=0.13u ng=8

* Gain compensation
* The finite OTA gain takes 1/(A beta), about 0.8%, off the held level. A small capacitor
* from each x node to the opposite output adds that much positive feedback in hold, so the
* gain becomes Cs/(Cs - Cpf). In track the outputs are shorted and x sits at vcmi, so Cpf
* samples nothing of the input. Switched from node a through a transmission gate instead,
* it put the gate's nonlinear resistance into the sampling path, and the sampled HD3 at slow
* read -69 dBc against -97 dBc now (sfdr, extracted core).
xcpfp xp outn cap_cmim w=1.8u l=1.8u
xcpfn xn outp cap_cmim w=1.8u l=1.8u

* S4 output short
* 130 ohm at typ and 1.1 kohm at slow_cold, a 1 ns time constant on the
* outputs in series, which the 25 ns track phase easily absorbs
xs4n outp phi1 outn vss sg13_lv_nmos w=40u l=0.13u ng=8
* wells stay at vdd, because outp and outn differ by 0.4 V in hold
xs4p outp phi1b outn vdd sg13_lv_pmos w=40u l=0.13u ng=8

.ends snotrack_switches
