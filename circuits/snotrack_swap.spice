* Comparator input cross switch

.subckt snotrack_swap ap an bp bn zp0 zn0 zp1 zn1 swap swapb vdd vss

* Each gate drives one comparator input of about 7 fF behind the filter capacitor,
* so small devices are enough. Near mid-supply at slow_cold a gate reaches 97 kohm,
* which still adds under 1 ns, and the swap average cancels it.

* straight through, swap low
xap0n ap swapb zp0 vss sg13_lv_nmos w=0.5u l=0.13u
xap0p ap swap zp0 vdd sg13_lv_pmos w=1u l=0.13u
xan0n an swapb zn0 vss sg13_lv_nmos w=0.5u l=0.13u
xan0p an swap zn0 vdd sg13_lv_pmos w=1u l=0.13u
xbp1n bp swapb zp1 vss sg13_lv_nmos w=0.5u l=0.13u
xbp1p bp swap zp1 vdd sg13_lv_pmos w=1u l=0.13u
xbn1n bn swapb zn1 vss sg13_lv_nmos w=0.5u l=0.13u
xbn1p bn swap zn1 vdd sg13_lv_pmos w=1u l=0.13u

* crossed, swap high
xap1n ap swap zp1 vss sg13_lv_nmos w=0.5u l=0.13u
xap1p ap swapb zp1 vdd sg13_lv_pmos w=1u l=0.13u
xan1n an swap zn1 vss sg13_lv_nmos w=0.5u l=0.13u
xan1p an swapb zn1 vdd sg13_lv_pmos w=1u l=0.13u
xbp0n bp swap zp0 vss sg13_lv_nmos w=0.5u l=0.13u
xbp0p bp swapb zp0 vdd sg13_lv_pmos w=1u l=0.13u
xbn0n bn swap zn0 vss sg13_lv_nmos w=0.5u l=0.13u
xbn0p bn swapb zn0 vdd sg13_lv_pmos w=1u l=0.13u

.ends snotrack_swap
