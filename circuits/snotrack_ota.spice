* Folded-cascode OTA with PMOS input

.subckt snotrack_ota inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss

* Tail and input pair
* about 550 uA, same finger and length as the output sources
xtail tail vbp vdd vdd sg13_lv_pmos w=235.2u l=0.6u ng=49
* Short and wide for weak inversion. The pair sets most of the offset, through its
* threshold and through its gate length, which the kit draws per device with 2 nm of
* sigma: 2 nm on one device moved the offset by 0.86 mV at 64 um and 0.65 mV at 96 um
* (DC sweep of the OTA at typ). The extra width adds about 1.7 fF per micron to each x
* node, so the feedback factor fell from 0.83 to 0.76 and the noise at typ and 70 C rose
* from 174 to 180 uVrms (noise, extracted core).
xinp foldn inp tail tail sg13_lv_pmos w=96u l=0.15u ng=24
xinn foldp inn tail tail sg13_lv_pmos w=96u l=0.15u ng=24

* Fold sinks
* about 225 uA each at 0.2 V saturation voltage (ten of the bias block's 4 um fingers)
xsinkn foldn vbn vss vss sg13_lv_nmos w=40u l=1u ng=10
xsinkp foldp vbn vss vss sg13_lv_nmos w=40u l=1u ng=10
* about 165 uA each steered by cmc, two fifths of the fold current
* The output common mode sits at vocm when cmc equals vbcm, which the bias block makes on
* a replica of these devices. A current imbalance at the fold moves it by that current over
* the gm of these devices. The tail loses current as the held input common mode lifts x
* (its drain nears saturation at slow), so these carry twice the share they first had:
* the common-mode error over x from 0.1 to 0.32 V at slow_cold halves (12 to 6 mV).
* 17 fingers of 4.12 um centre the error between slow_cold and fast.
xcmn foldn cmc vss vss sg13_lv_nmos w=70u l=0.5u ng=17
xcmp foldp cmc vss vss sg13_lv_nmos w=70u l=0.5u ng=17

* NMOS cascodes
* wide for a low saturation voltage, so the output reaches 0.34 V at 1.08 V and 70 C
xncn outn vbnc foldn vss sg13_lv_nmos w=256u l=0.5u ng=64
xncp outp vbnc foldp vss sg13_lv_nmos w=256u l=0.5u ng=64

* PMOS cascodes
xpcn outn vbpc srcn vdd sg13_lv_pmos w=144u l=0.5u ng=30
xpcp outp vbpc srcp vdd sg13_lv_pmos w=144u l=0.5u ng=30

* PMOS sources
* about 130 uA each, enough to slew the output 0.2 V in 5 ns
xsrcn srcn vbp vdd vdd sg13_lv_pmos w=57.6u l=0.6u ng=12
xsrcp srcp vbp vdd vdd sg13_lv_pmos w=57.6u l=0.6u ng=12

* Output noise limiting
* 1 pF per side narrows the hold bandwidth, which cuts the integrated OTA and S3
* noise by a third. Settling at slow still finishes in 14 ns.
xcoutp outp vss cap_cmim w=28.3u l=28.3u
xcoutn outn vss cap_cmim w=28.3u l=28.3u

.ends snotrack_ota
