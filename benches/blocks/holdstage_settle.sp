* Flip-around hold stage settling
.include circuits/snotrack_ota.spice
.include circuits/snotrack_cmfb.spice
.include circuits/snotrack_bias.spice
.option method=gear reltol=1e-4

* Supplies per block
vota vdda 0 {vdd}
vcm vddc 0 {vdd}
vbia vddb 0 {vdd}
iref vddb ibias 20u
ven en 0 {vdd}

* Phase timing after the falling clock edge at 25 ns (slow timing at 1.08 V)
.param t1e = {vdd < 1.1 ? 0.25n : 0.15n}
.param t1 = {vdd < 1.1 ? 0.7n : 0.45n}
.param t2 = {vdd < 1.1 ? 1.3n : 0.8n}
vphi1e phi1e 0 pulse({vdd} 0 {25n+t1e} 0.1n 0.1n {25.7n-t1e} 50n)
vphi1e_b phi1eb 0 pulse(0 {vdd} {25n+t1e} 0.1n 0.1n {25.7n-t1e} 50n)
vphi1 phi1 0 pulse({vdd} 0 {25n+t1} 0.1n 0.1n {25.7n-t1} 50n)
vphi1_b phi1b 0 pulse(0 {vdd} {25n+t1} 0.1n 0.1n {25.7n-t1} 50n)
vtph2 tph2 0 {t2*1e9}
vphi2 phi2 0 pulse(0 {vdd} {25n+t2} 0.1n 0.1n {25n-t2} 50n)
vphi2_b phi2b 0 pulse({vdd} 0 {25n+t2} 0.1n 0.1n {25n-t2} 50n)

* Full-scale differential input through 50 ohm
vinp srcp 0 {vdd/2+0.2}
vinn srcn 0 {vdd/2-0.2}
rsp srcp sp 50
rsn srcn sn 50

* Sampling switches S1
xs1pn sp phi1 ap 0 sg13_lv_nmos w=20u l=0.13u ng=4
xs1pp sp phi1b ap vddc sg13_lv_pmos w=40u l=0.13u ng=8
xs1nn sn phi1 an 0 sg13_lv_nmos w=20u l=0.13u ng=4
xs1np sn phi1b an vddc sg13_lv_pmos w=40u l=0.13u ng=8

* Sampling capacitors, top plate on x
xcsp xp ap cap_cmim w=18.26u l=18.26u
xcsn xn an cap_cmim w=18.26u l=18.26u

* Bottom-plate switches S2
xs2p xp phi1e vcmi 0 sg13_lv_nmos w=4u l=0.13u
xs2n xn phi1e vcmi 0 sg13_lv_nmos w=4u l=0.13u
xs2x xp phi1e xn 0 sg13_lv_nmos w=4u l=0.13u

* Feedback switches S3
xs3pn ap phi2 outp 0 sg13_lv_nmos w=10u l=0.13u ng=2
xs3pp ap phi2b outp vddc sg13_lv_pmos w=20u l=0.13u ng=4
xs3nn an phi2 outn 0 sg13_lv_nmos w=10u l=0.13u ng=2
xs3np an phi2b outn vddc sg13_lv_pmos w=20u l=0.13u ng=4

* Output short S4
xs4n outp phi1 outn 0 sg13_lv_nmos w=4u l=0.13u
xs4p outp phi1b outn vddc sg13_lv_pmos w=8u l=0.13u

* Converter load and other load
xclp outp 0 cap_cmim w=36.5u l=36.5u
xcln outn 0 cap_cmim w=36.5u l=36.5u
cop outp 0 0.6p
con outn 0 0.6p

* Blocks under test
xbias ibias en vbp vbpc vbnc vbn vbcm vocm vcmi vddb 0 snotrack_bias
xota xn xp outp outn cmc vbp vbpc vbnc vbn vdda 0 snotrack_ota
xcmfb outp outn cmc vocm vbcm phi1 phi1b phi2 phi2b vddc 0 snotrack_cmfb
* Settled cmc level for the operating point; 1 Gohm holds it against gate leakage and is idle within 200 ns
bset cmcset 0 v = v(vbcm) + (v(outp)+v(outn))/2 - v(vocm)
rset cmc cmcset 1e9

.control
save tph2 outp outn vocm cmc vcmi vbcm xp xn vota#branch vcm#branch vbia#branch
tran 20p 200n
let vod = v(outp)-v(outn)
let vocd = (v(outp)+v(outn))/2 - v(vocm)
let tstart = 175n + v(tph2)[0]*1e-9
meas tran vfin find vod at=199.8n
meas tran cmerr find vocd at=199.8n
let verr = abs(vod - vfin)
meas tran tlast when verr=0.8m cross=LAST from=176n to=199.8n
let settle_ns = (tlast - tstart)*1e9
let settle_clk_ns = (tlast - 175n)*1e9
let cmerr_mv = cmerr*1e3
let vfin_mv = vfin*1e3
let acm = abs(vocd)
meas tran cmpeak max acm from=176n to=199.8n
meas tran cmlate max acm from=190n to=199.8n
let cmpeak_mv = cmpeak*1e3
let cmlate_mv = cmlate*1e3
meas tran iota avg vota#branch from=150n to=200n
meas tran icmfb avg vcm#branch from=150n to=200n
meas tran ibia avg vbia#branch from=150n to=200n
let iota_ua = -iota*1e6
let icmfb_ua = -icmfb*1e6
let ibias_ua = -ibia*1e6
echo "vod_final_mv = $&vfin_mv"
echo "settle_from_hold_ns = $&settle_ns"
echo "settle_from_clk_ns = $&settle_clk_ns"
echo "cm_error_end_mv = $&cmerr_mv"
echo "cm_peak_in_hold_mv = $&cmpeak_mv"
echo "cm_max_last10ns_mv = $&cmlate_mv"
echo "i_ota_ua = $&iota_ua"
echo "i_cmfb_ua = $&icmfb_ua"
echo "i_bias_ua = $&ibias_ua"

.endc
.end
