* snotrack track-and-hold

* Core with the OTA outputs on their own ports, so that a loop bench can break
* the hold loop and the common-mode loop at the OTA outputs.
.subckt snotrack_core inp inn outp outn ota_outp ota_outn clk en ibias vdd vss

* phases and bias
xclkgen clk en phi1 phi1b phi1e phi2 phi2b vdd vss snotrack_clkgen
xbias ibias en vbp vbpc vbnc vbn vbcm vocm vcmi vdd vss snotrack_bias

* sampling core
xsampler inp inn ap an xp xn phi1 phi1b vdd vss snotrack_sampler
xswitches ap an xp xn outp outn vcmi phi1 phi1b phi1e phi2 phi2b vdd vss snotrack_switches

* hold amplifier, x_p on the inverting input
xota xn xp ota_outp ota_outn cmc vbp vbpc vbnc vbn vdd vss snotrack_ota
xcmfb outp outn cmc vocm vbcm phi1 phi1b phi2 phi2b vdd vss snotrack_cmfb

* wire loads outside the drawn sampler, Metal2 at about 0.15 fF/um with fringe
* The wiring inside snotrack_sampler comes from its extracted layout.
xwire_xp xp vss cparasitic c=3f         ; 20 um, x_p from the sampler to the OTA input
xwire_xn xn vss cparasitic c=3f         ; 20 um, x_n from the sampler to the OTA input
xwire_ap ap vss cparasitic c=6f         ; 40 um, a_p from the sampler to S3
xwire_an an vss cparasitic c=6f         ; 40 um, a_n from the sampler to S3
xwire_outp outp vss cparasitic c=15f    ; 100 um, outp across the OTA, S3, S4 and the CMFB
xwire_outn outn vss cparasitic c=15f    ; 100 um, outn across the OTA, S3, S4 and the CMFB
xwire_cmc cmc vss cparasitic c=6f       ; 40 um, cmc from the CMFB to the OTA
xwire_phi1 phi1 vss cparasitic c=15f    ; 100 um, phi1 to the sampler, S4 and the CMFB
xwire_phi1b phi1b vss cparasitic c=15f  ; 100 um, phi1b to the sampler, S4 and the CMFB
xwire_phi1e phi1e vss cparasitic c=15f  ; 100 um, phi1e to the three S2 devices
xwire_phi2 phi2 vss cparasitic c=20f    ; 130 um, phi2 to S3 and the CMFB
xwire_phi2b phi2b vss cparasitic c=20f  ; 130 um, phi2b to S3 and the CMFB
xwire_vcmi vcmi vss cparasitic c=8f     ; 50 um, vcmi from the bias block to S2
xwire_vocm vocm vss cparasitic c=12f    ; 80 um, vocm from the bias block to the CMFB
xwire_inp inp vss cparasitic c=8f       ; 50 um, inp from the block edge to the sampler
xwire_inn inn vss cparasitic c=8f       ; 50 um, inn from the block edge to the sampler
.ends snotrack_core

.subckt snotrack inp inn outp outn clk en ibias vdd vss
xcore inp inn outp outn outp outn clk en ibias vdd vss snotrack_core
.ends snotrack
