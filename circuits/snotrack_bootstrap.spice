* Bootstrapped sampling switch

.subckt snotrack_bootstrap in a phi1 phi1b vdd vss

* sampling switch
* 114 ohm worst case at slow_cold
xs1 in gate a vss sg13_lv_nmos w=10u l=0.13u ng=4

* bootstrap capacitor
* 0.86 pF keeps k near 0.96 against about 35 fF on gate and top plate
xcb top bottom cap_cmim w=24u l=24u

* recharge in hold
* The n-well sits on the top plate, which is the highest node in track.
xcharge vdd gate top top sg13_lv_pmos w=1u l=0.13u
* A stronger device pulls the bottom plate down ahead of the gate at the end of track
* and raises the Vgs of the input device above 1.4 V.
xbottom bottom phi1b vss vss sg13_lv_nmos w=1u l=0.13u

* gate pull-down
xcascode gate vdd cascode vss sg13_lv_nmos w=4u l=0.13u
* Keep this device narrow. A current-limited pull-down holds the cascode node near vdd - Vt
* while the gate is still above vdd, which keeps the cascode Vds under 1.4 V.
xpulldown cascode phi1b vss vss sg13_lv_nmos w=0.3u l=0.13u

* connect capacitor in track
* wide enough that the gate follows the top plate down at the end of track
xtop top pgate gate top sg13_lv_pmos w=2u l=0.13u
xinput in gate bottom vss sg13_lv_nmos w=1u l=0.13u

* top switch control
* Sized between two limits. A stronger device turns the top PMOS off before the gate has
* followed the top plate down, and a weaker one lets the phi1 edge push pgate above vdd.
xrelease vdd phi1 pgate vdd sg13_lv_pmos w=0.5u l=0.13u
* The resistor (about 300 kohm) sets a few microamperes, so pgate descends slowly and the gate
* rise is paced. The same current flows through the follow device for the whole track phase,
* and at 100 kohm it held pgate 150 mV below the bottom plate when hot, which put 1.41 V on
* the top PMOS at fast and 70 C. A long-channel device here coupled its channel charge into the
* floating node and read over 9 V at power-up in simulation.
xstart pgate phi1 weak vss sg13_lv_nmos w=0.3u l=0.13u
xweak weak vss vss rhigh w=0.5u l=150u
* Long channel paces the gate rise once it starts. It holds pgate within
* about 60 mV of the bottom plate in track and lets pgate fall with it at the end.
xfollow pgate gate bottom vss sg13_lv_nmos w=0.3u l=2u

.ends snotrack_bootstrap
