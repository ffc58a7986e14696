* Bias and reference levels for the hold stage

.subckt snotrack_bias ibias en vbp vbpc vbnc vbn vbcm vocm vcmi vdd vss

* Enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* Reference diode
* Every branch below runs at four times the bench current, so the bias lines and the
* 2 pF of OTA gates on them settle within about 35 ns of en at fast.
* 20 uA at the OTA sink density
xref ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2

* PMOS source level
xmirp vbp ibias vss vss sg13_lv_nmos w=32u l=1u ng=8
* 80 uA at a high density, so the OTA sources and tail run near 0.2 V saturation voltage
xrefp refp vbp vdd vdd sg13_lv_pmos w=38.4u l=0.6u ng=8
xrefpc vbp vbpc refp vdd sg13_lv_pmos w=76.8u l=0.5u ng=16

* PMOS cascode level
xmirpc vbpc ibias vss vss sg13_lv_nmos w=16u l=1u ng=4
* Sized so that the OTA sources sit at the edge of saturation at slow (0.18 V), which
* leaves the output cascodes room for the 0.74 V top of the swing at 1.08 V and 70 C.
xdiopc vbpc vbpc vdd vdd sg13_lv_pmos w=6.8u l=0.6u ng=4

* NMOS cascode level
xsrcnc refnc_p vbp vdd vdd sg13_lv_pmos w=19.2u l=0.6u ng=4
xsrcncc vbnc vbpc refnc_p vdd sg13_lv_pmos w=38.4u l=0.5u ng=8
* Sized to hold the fold nodes near 0.23 V at slow. The sinks then sit at the edge of
* saturation, and the output cascodes keep their headroom down to 0.34 V.
xdionc vbnc vbnc vss vss sg13_lv_nmos w=6u l=1.5u ng=4

* NMOS sink level
xsrcn refn_p vbp vdd vdd sg13_lv_pmos w=38.4u l=0.6u ng=8
xsrcnn vbn vbpc refn_p vdd sg13_lv_pmos w=76.8u l=0.5u ng=16
xrefnc vbn vbnc refn vss sg13_lv_nmos w=64u l=0.5u ng=16
* four fingers of the fold sinks, for their 0.2 V saturation voltage
xrefn refn vbn vss vss sg13_lv_nmos w=16u l=1u ng=4

* Common-mode control level
* replica of the cmc-steered sinks at the same current density
xsrccm refcm_p vbp vdd vdd sg13_lv_pmos w=19.2u l=0.6u ng=4
xsrccmc vbcm vbpc refcm_p vdd sg13_lv_pmos w=38.4u l=0.5u ng=8
xrefcmc vbcm vbnc refcm vss sg13_lv_nmos w=32u l=0.5u ng=8
xrefcm refcm vbcm vss vss sg13_lv_nmos w=16u l=0.5u ng=4

* Power-down clamps
xoffib ibias enb vss vss sg13_lv_nmos w=2u l=0.13u
xoffbp vbp en vdd vdd sg13_lv_pmos w=2u l=0.13u
xoffbpc vbpc en vdd vdd sg13_lv_pmos w=2u l=0.13u
xoffbnc vbnc enb vss vss sg13_lv_nmos w=1u l=0.13u
xoffbn vbn enb vss vss sg13_lv_nmos w=1u l=0.13u
xoffbcm vbcm enb vss vss sg13_lv_nmos w=1u l=0.13u
* The nodes between the PMOS mirrors and their cascodes float when disabled, and
* the end of a supply ramp carried them 0.1 V above vdd. These hold them at vdd.
xoffrp refp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffrnc refnc_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffrn refn_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffrcm refcm_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* Reference divider
* ten equal rppd units: vocm at 5/10, vcmi at 2/10 of vdd
xr1 divon div1 vss rppd w=1u l=4.6u
xr2 div1 div2 vss rppd w=1u l=4.6u
xr3 div2 div3 vss rppd w=1u l=4.6u
xr4 div3 div4 vss rppd w=1u l=4.6u
xr5 div4 vocm vss rppd w=1u l=4.6u
xr6 vocm div6 vss rppd w=1u l=4.6u
xr7 div6 div7 vss rppd w=1u l=4.6u
xr8 div7 vcmi vss rppd w=1u l=4.6u
xr9 vcmi div9 vss rppd w=1u l=4.6u
xr10 div9 vss vss rppd w=1u l=4.6u
* The switch sits at the top, so vocm and vcmi fall to vss when disabled. Switched at the
* bottom they rose to vdd, charged the CMFB refresh capacitors to the full supply, and the
* first track phase after enable pushed cmc below ground.
* wide, so its resistance stays under 1% of the divider
xondiv divon enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
* 1 pF holds the divider top while the switch gate falls at enable, which otherwise
* kicks it below ground and puts 1.48 V across the switch at fast
xcdivon divon vss cap_cmim w=26u l=26u

* Decoupling
* 0.5 pF per bias line
xcbp vbp vdd cap_cmim w=18u l=18u
xcbpc vbpc vdd cap_cmim w=18u l=18u
xcbnc vbnc vss cap_cmim w=18u l=18u
xcbn vbn vss cap_cmim w=18u l=18u
xcbcm vbcm vss cap_cmim w=18u l=18u
xcocm vocm vss cap_cmim w=60u l=60u
* 20 pF keeps the 0.1 pC track-start kick near 5 mV
xccmi vcmi vss cap_cmim w=116u l=116u

.ends snotrack_bias
