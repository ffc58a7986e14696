* snotrack two-channel track-and-hold

* One signal path, phases and bias from outside
.subckt snotrack_channel inp inn outp outn phi1 phi1b phi1e phi2 phi2b
+ vbp vbpc vbnc vbn vbcm vocm vcmi vdd vss

* sampling core
xsampler inp inn ap an xp xn phi1 phi1b vdd vss snotrack_sampler
xswitches ap an xp xn outp outn vcmi phi1 phi1b phi1e phi2 phi2b vdd vss snotrack_switches

* hold amplifier, x_p on the inverting input
xota xn xp outp outn cmc vbp vbpc vbnc vbn vdd vss snotrack_ota
xcmfb outp outn cmc vocm vbcm phi1 phi1b phi2 phi2b vdd vss snotrack_cmfb

* wire loads inside the channel, as in the single channel
xwire_xp xp vss cparasitic c=3f         ; 20 um, x_p from the sampler to the OTA input
xwire_xn xn vss cparasitic c=3f         ; 20 um, x_n from the sampler to the OTA input
xwire_ap ap vss cparasitic c=6f         ; 40 um, a_p from the sampler to S3
xwire_an an vss cparasitic c=6f         ; 40 um, a_n from the sampler to S3
xwire_outp outp vss cparasitic c=15f    ; 100 um, outp across the OTA, S3, S4 and the CMFB
xwire_outn outn vss cparasitic c=15f    ; 100 um, outn across the OTA, S3, S4 and the CMFB
xwire_cmc cmc vss cparasitic c=6f       ; 40 um, cmc from the CMFB to the OTA
xwire_inp inp vss cparasitic c=8f       ; 50 um, inp from the block edge to the sampler
xwire_inn inn vss cparasitic c=8f       ; 50 um, inn from the block edge to the sampler
.ends snotrack_channel

.subckt snotrack_dual inp_a inn_a inp_b inn_b outp_a outn_a outp_b outn_b clk en ibias vdd vss

* shared phases and bias
* The clock generator and the bias block sit between the two channels, which mirror
* each other about them, so every phase and bias line is as long to a as to b.
xclkgen clk en phi1 phi1b phi1e phi2 phi2b vdd vss snotrack_clkgen
xbias ibias en vbp vbpc vbnc vbn vbcm vocm vcmi vdd vss snotrack_bias

* channels
xa inp_a inn_a outp_a outn_a phi1 phi1b phi1e phi2 phi2b vbp vbpc vbnc vbn vbcm vocm vcmi vdd vss
+ snotrack_channel
xb inp_b inn_b outp_b outn_b phi1 phi1b phi1e phi2 phi2b vbp vbpc vbnc vbn vbcm vocm vcmi vdd vss
+ snotrack_channel

* phase lines to each channel, Metal2 at about 0.15 fF/um with fringe
xwire_phi1_a phi1 vss cparasitic c=15f    ; 100 um, phi1 to the sampler, S4 and the CMFB
xwire_phi1_b phi1 vss cparasitic c=15f
xwire_phi1b_a phi1b vss cparasitic c=15f  ; 100 um, phi1b to the sampler, S4 and the CMFB
xwire_phi1b_b phi1b vss cparasitic c=15f
xwire_phi1e_a phi1e vss cparasitic c=15f  ; 100 um, phi1e to the three S2 devices
xwire_phi1e_b phi1e vss cparasitic c=15f
xwire_phi2_a phi2 vss cparasitic c=20f    ; 130 um, phi2 to S3 and the CMFB
xwire_phi2_b phi2 vss cparasitic c=20f
xwire_phi2b_a phi2b vss cparasitic c=20f  ; 130 um, phi2b to S3 and the CMFB
xwire_phi2b_b phi2b vss cparasitic c=20f

* bias lines to each channel
xwire_vcmi_a vcmi vss cparasitic c=8f     ; 50 um, vcmi to S2
xwire_vcmi_b vcmi vss cparasitic c=8f
xwire_vocm_a vocm vss cparasitic c=12f    ; 80 um, vocm to the CMFB
xwire_vocm_b vocm vss cparasitic c=12f
xwire_vbp_a vbp vss cparasitic c=12f      ; 80 um each, the OTA bias lines
xwire_vbp_b vbp vss cparasitic c=12f
xwire_vbpc_a vbpc vss cparasitic c=12f
xwire_vbpc_b vbpc vss cparasitic c=12f
xwire_vbnc_a vbnc vss cparasitic c=12f
xwire_vbnc_b vbnc vss cparasitic c=12f
xwire_vbn_a vbn vss cparasitic c=12f
xwire_vbn_b vbn vss cparasitic c=12f
xwire_vbcm_a vbcm vss cparasitic c=12f    ; 80 um, vbcm to the CMFB
xwire_vbcm_b vbcm vss cparasitic c=12f
.ends snotrack_dual
