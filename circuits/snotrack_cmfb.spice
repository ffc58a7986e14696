* Switched-capacitor common-mode feedback

.subckt snotrack_cmfb outp outn cmc vocm vbcm phi1 phi1b phi2 phi2b vdd vss

* Sense capacitors
* 0.3 pF each, twice the cmc gate load of the OTA
xsensep outp cmc cap_cmim w=14.1u l=14.1u
xsensen outn cmc cap_cmim w=14.1u l=14.1u

* Refresh capacitors
* 0.6 pF, twice the sense capacitor, so a common-mode error falls about threefold per cycle
xrefp topp botp cap_cmim w=20u l=20u
xrefn topn botn cap_cmim w=20u l=20u

* Charge refresh capacitors in hold
* The gates on the vocm side are four times wider, because near mid supply at slow_cold
* both devices are close to threshold, and the narrow ones left the refresh capacitors
* a 30 ns time constant against the 25 ns phase.
* They are charged in hold and shared in track, so the hold settling only sees the sense capacitors.
xchtpn topp phi2 vocm vss sg13_lv_nmos w=4u l=0.13u
xchtpp topp phi2b vocm vdd sg13_lv_pmos w=8u l=0.13u
xchtnn topn phi2 vocm vss sg13_lv_nmos w=4u l=0.13u
xchtnp topn phi2b vocm vdd sg13_lv_pmos w=8u l=0.13u
xchbpn botp phi2 vbcm vss sg13_lv_nmos w=1u l=0.13u
xchbpp botp phi2b vbcm vdd sg13_lv_pmos w=2u l=0.13u
xchbnn botn phi2 vbcm vss sg13_lv_nmos w=1u l=0.13u
xchbnp botn phi2b vbcm vdd sg13_lv_pmos w=2u l=0.13u

* Share with sense capacitors in track
xshtpn topp phi1 outp vss sg13_lv_nmos w=4u l=0.13u
xshtpp topp phi1b outp vdd sg13_lv_pmos w=8u l=0.13u
xshtnn topn phi1 outn vss sg13_lv_nmos w=4u l=0.13u
xshtnp topn phi1b outn vdd sg13_lv_pmos w=8u l=0.13u
xshbpn botp phi1 cmc vss sg13_lv_nmos w=1u l=0.13u
xshbpp botp phi1b cmc vdd sg13_lv_pmos w=2u l=0.13u
xshbnn botn phi1 cmc vss sg13_lv_nmos w=1u l=0.13u
xshbnp botn phi1b cmc vdd sg13_lv_pmos w=2u l=0.13u

.ends snotrack_cmfb
