* Charge frozen at the sampling instant, for the model
.include ../circuits/snotrack.spice
* Run at the step limit and tolerance of the SFDR bench. In the single-tone deck of 16 samples
* that came before, a 40 ps limit at a tolerance of 1e-5, or 32 samples, moved the model's SFDR
* by at most 0.2 dB at typ and slow_cold. Here 24 samples a tone in place of 12 moved it by 0.0,
* 0.7 and 3.4 dB at typ, slow_cold and fast, where every spur lies below -95 dBc.
* Allow 400 iterations for the operating point. At slow_cold gmin and source stepping fail, and
* with the default iteration limit the transient fallback stopped on "timestep too small".
.option method=gear reltol=3e-4 trtol=1 itl1=400 itl2=400
.param tone=141.875meg amplitude=0.4
.param skip=4 count=24
.csparam stop={25n + (skip + count - 1)*50n + 11n}

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* Start with the clock high, as the SFDR bench does. In hold the x nodes have no DC path, and
* the operating point at slow_cold found none.
vclock clocksource 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
rclock clocksource clk 50
xclkgen clk en phi1 phi1b phi1e phi2 phi2b vdd 0 snotrack_clkgen

* the tone for count samples after skip warm-up cycles
btone tone 0 v = sin(2*pi*{tone}*time)
* The common mode comes from a plain source, which ngspice ramps with the supply when the
* operating point falls back to a transient; a behavioural source is not ramped.
vcentre centre 0 {vdd/2}
bsource_p sourcep centre v = {amplitude/2}*v(tone)
bsource_n sourcen centre v = {-amplitude/2}*v(tone)
rsource_p sourcep inp 50
rsource_n sourcen inn 50

xsampler inp inn ap an xp xn phi1 phi1b vdd 0 snotrack_sampler
xswitches ap an xp xn outp outn vcmi phi1 phi1b phi1e phi2 phi2b vdd 0 snotrack_switches
vcmi vcmi 0 {vdd/5}

* In hold a transconductor into each output holds its x node at vcmi, as the amplifier's virtual
* ground does, with a 1 pF load and 100 kohm to vdd/2. Without it x swings by about 0.17 V, and
* the junction capacitance on x bent the reading by 0.2% per volt squared on each side.
vhalf half 0 {vdd/2}
bground_p 0 outp i = 1e-3*tanh(10*(v(vcmi) - v(xp)))*0.5*(1 + tanh(20*(v(phi2) - {vdd/2})))
cground_p outp 0 1p
rground_p outp half 100k
bground_n 0 outn i = 1e-3*tanh(10*(v(vcmi) - v(xn)))*0.5*(1 + tanh(20*(v(phi2) - {vdd/2})))
cground_n outn 0 1p
rground_n outn half 100k

* wire loads of circuits/snotrack.spice on the nets of this deck
xwire_xp xp 0 cparasitic c=3f
xwire_xn xn 0 cparasitic c=3f
xwire_ap ap 0 cparasitic c=6f
xwire_an an 0 cparasitic c=6f
xwire_phi1 phi1 0 cparasitic c=15f
xwire_phi1b phi1b 0 cparasitic c=15f
xwire_phi1e phi1e 0 cparasitic c=15f
xwire_phi2 phi2 0 cparasitic c=20f
xwire_phi2b phi2b 0 cparasitic c=20f
xwire_vcmi vcmi 0 cparasitic c=8f
xwire_inp inp 0 cparasitic c=8f
xwire_inn inn 0 cparasitic c=8f

.control
save v(clk) v(phi1e) v(outp) v(outn)
tran 80p $&stop 0 80p

* write the outputs, which carry the frozen charge 10 ns after each sampling instant
set wr_singlescale
set wr_vecnames
wrdata sample_frozen.txt v(clk) v(phi1e) v(outp) v(outn)
.endc
.end
