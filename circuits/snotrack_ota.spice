* Folded-cascode OTA with PMOS input

.subckt snotrack_ota inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss

* Tail and input pair
* about 490 uA, same finger and length as the output sources
* Four fingers short of twice the sources, because its larger Vds adds channel-length current and would unbalance the fold.
xtail tail vbp vdd vdd sg13_lv_pmos w=364.8u l=0.4u ng=76
* 2.3 mS each at slow; bulk on the tail for headroom at low vcmi
xinp foldn inp tail tail sg13_lv_pmos w=64u l=0.25u ng=8
xinn foldp inn tail tail sg13_lv_pmos w=64u l=0.25u ng=8

* Fold sinks
* about 420 uA each, long for output resistance
xsinkn foldn vbn vss vss sg13_lv_nmos w=280u l=1u ng=70
xsinkp foldp vbn vss vss sg13_lv_nmos w=280u l=1u ng=70
* 50 uA each steered by cmc, kept small so the sense capacitors dominate the cmc node
* The output common mode sits at vocm when cmc equals vbcm (about 0.36 V typical), which the bias block makes on a replica of these devices.
xcmn foldn cmc vss vss sg13_lv_nmos w=20u l=0.5u ng=5
xcmp foldp cmc vss vss sg13_lv_nmos w=20u l=0.5u ng=5

* NMOS cascodes
xncn outn vbnc foldn vss sg13_lv_nmos w=160u l=0.5u ng=40
xncp outp vbnc foldp vss sg13_lv_nmos w=160u l=0.5u ng=40

* PMOS cascodes
xpcn outn vbpc srcn vdd sg13_lv_pmos w=192u l=0.5u ng=40
xpcp outp vbpc srcp vdd sg13_lv_pmos w=192u l=0.5u ng=40

* PMOS sources
* about 235 uA each at typical
xsrcn srcn vbp vdd vdd sg13_lv_pmos w=192u l=0.4u ng=40
xsrcp srcp vbp vdd vdd sg13_lv_pmos w=192u l=0.4u ng=40

.ends snotrack_ota
