* Tapped delay line

.subckt snotrack_tdl_stage in out vbn vbp vdd vss
xstarven sn vbn vss vss sg13_lv_nmos w=0.8u l=1u    ; 0.4 of xbiasn, 1.6 times the pull-up current, which evens the rising and falling delays
xswitchn out in sn vss sg13_lv_nmos w=0.3u l=0.13u  ; small, the next tap sees little more than its 2 fF latch input
xswitchp out in sp vdd sg13_lv_pmos w=0.3u l=0.13u  ; as xswitchn, it only passes the starved current
xstarvep sp vbp vdd vdd sg13_lv_pmos w=1u l=1u      ; a quarter of xmirp, 1.4 uA at typ
.ends snotrack_tdl_stage

.subckt snotrack_tdl zc clk cal
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
+ tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39
+ tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49
+ tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59
+ tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69
+ tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79
+ en vdd vss

* enable and cal inverters
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u     ; drives two clamps and a switch gate
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u       ; twice xenn for an even threshold
xcaln calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u  ; drives two mux gates
xcalp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u    ; twice xcaln for an even threshold

* input mux
* linen = not(en and (zc and calb or clk and cal)), so en low holds the line input low
xmuxn0 linen en mux0 vss sg13_lv_nmos w=1u l=0.13u  ; stack of three, twice the inverter width
xmuxn1 mux0 zc mux1 vss sg13_lv_nmos w=1u l=0.13u   ; as xmuxn0
xmuxn2 mux1 calb vss vss sg13_lv_nmos w=1u l=0.13u  ; as xmuxn0
xmuxn3 mux0 clk mux2 vss sg13_lv_nmos w=1u l=0.13u  ; as xmuxn0
xmuxn4 mux2 cal vss vss sg13_lv_nmos w=1u l=0.13u   ; as xmuxn0
xmuxp0 linen en vdd vdd sg13_lv_pmos w=1u l=0.13u   ; only holds linen high with en low
xmuxp1 mux3 zc vdd vdd sg13_lv_pmos w=1u l=0.13u    ; stack of two, as wide as the inverter PMOS
xmuxp2 mux3 calb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; as xmuxp1
xmuxp3 linen clk mux3 vdd sg13_lv_pmos w=1u l=0.13u ; as xmuxp1
xmuxp4 linen cal mux3 vdd sg13_lv_pmos w=1u l=0.13u ; as xmuxp1
xlinen line linen vss vss sg13_lv_nmos w=0.5u l=0.13u  ; the first stage is a light load
xlinep line linen vdd vdd sg13_lv_pmos w=1u l=0.13u    ; twice xlinen for even edges

* current reference
* The current is vgs(xref1)/xres. At the slow corners the threshold and the resistor
* rise together, and the current stays within 5% of typ over the corners. With a resistor
* from vdd both would cut the current at the slow corners.
xres src vss vss rppd w=0.5u l=198u                 ; 103 kohm, 3.8 uA at typ, rppd for its 10% corner spread
xref1 loop src vss vss sg13_lv_nmos w=1u l=1u       ; wide enough to hold loop under 0.86 V at slow_cold, which keeps xrefp2 saturated
xref2 pd loop src vss sg13_lv_nmos w=8u l=0.3u      ; wide and short, for a low gate voltage despite its raised source
xrefp1 pd pd vdd vdd sg13_lv_pmos w=4u l=1u         ; wide for a low saturation voltage, long for mirror accuracy
xrefp2 loop pd vdd vdd sg13_lv_pmos w=4u l=1u       ; equal to xrefp1

* start-up
* Powered from en, so it draws nothing with en low. It pulls pd low until loop rises.
xstartp start loop en vdd sg13_lv_pmos w=0.3u l=8u  ; weak, under 0.5 uA at fast once running
xstartn start loop vss vss sg13_lv_nmos w=1u l=0.13u ; overpowers xstartp as soon as loop passes a threshold
xstart pd start vss vss sg13_lv_nmos w=0.5u l=0.5u  ; enough to pull pd below a PMOS threshold

* line bias
* The diodes run at four times the starved current, so vbn and vbp charge the gates of
* 80 starvers each and settle to 1% of their current within about 120 ns of en.
xbiasp vbn pd vdd vdd sg13_lv_pmos w=6u l=1u        ; 1.5 times xrefp1
xbiasn vbn vbn diodeon vss sg13_lv_nmos w=2u l=1u   ; 2.5 times xstarven
xbiasnon diodeon en vss vss sg13_lv_nmos w=2u l=0.13u ; wide, 2 mV drop at typ
xmirn vbp vbn vss vss sg13_lv_nmos w=2u l=1u        ; equal to xbiasn
xmirp vbp vbp diodeop vdd sg13_lv_pmos w=4u l=1u    ; four times xstarvep
xmirpon diodeop enb vdd vdd sg13_lv_pmos w=4u l=0.13u ; wide, 3 mV drop at typ

* power-down clamps
* With en low the starvers are fully on, so the line is a plain inverter chain with its
* input low and every tap at a rail. Their gates then leak about 0.2 uA at fast.
xoffpd pd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; small, static clamp
xoffloop loop enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; small, static clamp
xoffvbn vbn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; small, static clamp
xoffvbp vbp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; small, static clamp

* stages
xstage0 line tap0 vbn vbp vdd vss snotrack_tdl_stage
xstage1 tap0 tap1 vbn vbp vdd vss snotrack_tdl_stage
xstage2 tap1 tap2 vbn vbp vdd vss snotrack_tdl_stage
xstage3 tap2 tap3 vbn vbp vdd vss snotrack_tdl_stage
xstage4 tap3 tap4 vbn vbp vdd vss snotrack_tdl_stage
xstage5 tap4 tap5 vbn vbp vdd vss snotrack_tdl_stage
xstage6 tap5 tap6 vbn vbp vdd vss snotrack_tdl_stage
xstage7 tap6 tap7 vbn vbp vdd vss snotrack_tdl_stage
xstage8 tap7 tap8 vbn vbp vdd vss snotrack_tdl_stage
xstage9 tap8 tap9 vbn vbp vdd vss snotrack_tdl_stage
xstage10 tap9 tap10 vbn vbp vdd vss snotrack_tdl_stage
xstage11 tap10 tap11 vbn vbp vdd vss snotrack_tdl_stage
xstage12 tap11 tap12 vbn vbp vdd vss snotrack_tdl_stage
xstage13 tap12 tap13 vbn vbp vdd vss snotrack_tdl_stage
xstage14 tap13 tap14 vbn vbp vdd vss snotrack_tdl_stage
xstage15 tap14 tap15 vbn vbp vdd vss snotrack_tdl_stage
xstage16 tap15 tap16 vbn vbp vdd vss snotrack_tdl_stage
xstage17 tap16 tap17 vbn vbp vdd vss snotrack_tdl_stage
xstage18 tap17 tap18 vbn vbp vdd vss snotrack_tdl_stage
xstage19 tap18 tap19 vbn vbp vdd vss snotrack_tdl_stage
xstage20 tap19 tap20 vbn vbp vdd vss snotrack_tdl_stage
xstage21 tap20 tap21 vbn vbp vdd vss snotrack_tdl_stage
xstage22 tap21 tap22 vbn vbp vdd vss snotrack_tdl_stage
xstage23 tap22 tap23 vbn vbp vdd vss snotrack_tdl_stage
xstage24 tap23 tap24 vbn vbp vdd vss snotrack_tdl_stage
xstage25 tap24 tap25 vbn vbp vdd vss snotrack_tdl_stage
xstage26 tap25 tap26 vbn vbp vdd vss snotrack_tdl_stage
xstage27 tap26 tap27 vbn vbp vdd vss snotrack_tdl_stage
xstage28 tap27 tap28 vbn vbp vdd vss snotrack_tdl_stage
xstage29 tap28 tap29 vbn vbp vdd vss snotrack_tdl_stage
xstage30 tap29 tap30 vbn vbp vdd vss snotrack_tdl_stage
xstage31 tap30 tap31 vbn vbp vdd vss snotrack_tdl_stage
xstage32 tap31 tap32 vbn vbp vdd vss snotrack_tdl_stage
xstage33 tap32 tap33 vbn vbp vdd vss snotrack_tdl_stage
xstage34 tap33 tap34 vbn vbp vdd vss snotrack_tdl_stage
xstage35 tap34 tap35 vbn vbp vdd vss snotrack_tdl_stage
xstage36 tap35 tap36 vbn vbp vdd vss snotrack_tdl_stage
xstage37 tap36 tap37 vbn vbp vdd vss snotrack_tdl_stage
xstage38 tap37 tap38 vbn vbp vdd vss snotrack_tdl_stage
xstage39 tap38 tap39 vbn vbp vdd vss snotrack_tdl_stage
xstage40 tap39 tap40 vbn vbp vdd vss snotrack_tdl_stage
xstage41 tap40 tap41 vbn vbp vdd vss snotrack_tdl_stage
xstage42 tap41 tap42 vbn vbp vdd vss snotrack_tdl_stage
xstage43 tap42 tap43 vbn vbp vdd vss snotrack_tdl_stage
xstage44 tap43 tap44 vbn vbp vdd vss snotrack_tdl_stage
xstage45 tap44 tap45 vbn vbp vdd vss snotrack_tdl_stage
xstage46 tap45 tap46 vbn vbp vdd vss snotrack_tdl_stage
xstage47 tap46 tap47 vbn vbp vdd vss snotrack_tdl_stage
xstage48 tap47 tap48 vbn vbp vdd vss snotrack_tdl_stage
xstage49 tap48 tap49 vbn vbp vdd vss snotrack_tdl_stage
xstage50 tap49 tap50 vbn vbp vdd vss snotrack_tdl_stage
xstage51 tap50 tap51 vbn vbp vdd vss snotrack_tdl_stage
xstage52 tap51 tap52 vbn vbp vdd vss snotrack_tdl_stage
xstage53 tap52 tap53 vbn vbp vdd vss snotrack_tdl_stage
xstage54 tap53 tap54 vbn vbp vdd vss snotrack_tdl_stage
xstage55 tap54 tap55 vbn vbp vdd vss snotrack_tdl_stage
xstage56 tap55 tap56 vbn vbp vdd vss snotrack_tdl_stage
xstage57 tap56 tap57 vbn vbp vdd vss snotrack_tdl_stage
xstage58 tap57 tap58 vbn vbp vdd vss snotrack_tdl_stage
xstage59 tap58 tap59 vbn vbp vdd vss snotrack_tdl_stage
xstage60 tap59 tap60 vbn vbp vdd vss snotrack_tdl_stage
xstage61 tap60 tap61 vbn vbp vdd vss snotrack_tdl_stage
xstage62 tap61 tap62 vbn vbp vdd vss snotrack_tdl_stage
xstage63 tap62 tap63 vbn vbp vdd vss snotrack_tdl_stage
xstage64 tap63 tap64 vbn vbp vdd vss snotrack_tdl_stage
xstage65 tap64 tap65 vbn vbp vdd vss snotrack_tdl_stage
xstage66 tap65 tap66 vbn vbp vdd vss snotrack_tdl_stage
xstage67 tap66 tap67 vbn vbp vdd vss snotrack_tdl_stage
xstage68 tap67 tap68 vbn vbp vdd vss snotrack_tdl_stage
xstage69 tap68 tap69 vbn vbp vdd vss snotrack_tdl_stage
xstage70 tap69 tap70 vbn vbp vdd vss snotrack_tdl_stage
xstage71 tap70 tap71 vbn vbp vdd vss snotrack_tdl_stage
xstage72 tap71 tap72 vbn vbp vdd vss snotrack_tdl_stage
xstage73 tap72 tap73 vbn vbp vdd vss snotrack_tdl_stage
xstage74 tap73 tap74 vbn vbp vdd vss snotrack_tdl_stage
xstage75 tap74 tap75 vbn vbp vdd vss snotrack_tdl_stage
xstage76 tap75 tap76 vbn vbp vdd vss snotrack_tdl_stage
xstage77 tap76 tap77 vbn vbp vdd vss snotrack_tdl_stage
xstage78 tap77 tap78 vbn vbp vdd vss snotrack_tdl_stage
xstage79 tap78 tap79 vbn vbp vdd vss snotrack_tdl_stage

.ends snotrack_tdl
