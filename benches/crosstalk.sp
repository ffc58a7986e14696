* Crosstalk from channel a into channel b at rest
.include ../circuits/snotrack_dual.spice
.option method=gear reltol=3e-4 trtol=1
.ic v(xdut.xa.cmc)=0.365 v(outp_a)={vdd/2} v(outn_a)={vdd/2}
.ic v(xdut.xb.cmc)=0.365 v(outp_b)={vdd/2} v(outn_b)={vdd/2}
.param step=80p
.csparam limit={step}

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vclock clocksource 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
rclock clocksource clk 50
ibias_bench vdd ibias 20u

* full-scale tone on a, b at vdd/2
vtone_ap source_ap 0 sin({vdd/2} 0.2 141.875meg 0 0 0)
vtone_an source_an 0 sin({vdd/2} -0.2 141.875meg 0 0 0)
vrest source_b 0 {vdd/2}

* receiver outputs, 50 ohm per side
rsource_ap source_ap inp_a 50
rsource_an source_an inn_a 50
rsource_bp source_b inp_b 50
rsource_bn source_b inn_b 50

* converter inputs, 1 pF differential as 2 pF per side
xload_ap outp_a 0 cap_cmim w=36.5u l=36.5u
xload_an outn_a 0 cap_cmim w=36.5u l=36.5u
xload_bp outp_b 0 cap_cmim w=36.5u l=36.5u
xload_bn outn_b 0 cap_cmim w=36.5u l=36.5u

xdut inp_a inn_a inp_b inn_b outp_a outn_a outp_b outn_b clk en ibias vdd 0 snotrack_dual

.control
echo "step limit $&limit s"
save v(clk) v(outp_a) v(outn_a) v(outp_b) v(outn_b)

* run four warm-up cycles and 32 samples
* Channel b settles to its own offset over about ten cycles, and that drift, not crosstalk,
* can set the figure: before the S2 reset device was split, with 23.5 uV of offset at typ,
* two, three and four skipped cycles read -103.6, -106.3 and -110.8 dBc, and a 40 ps step
* limit -110.6 dBc against -110.8 at 80 ps. The drift errs high, so four cycles are kept, as
* in sfdr.
tran $&limit 1800n 0 $&limit

* write the held outputs of both channels for the spectrum
let differential_a = v(outp_a) - v(outn_a)
let differential_b = v(outp_b) - v(outn_b)
set wr_singlescale
set wr_vecnames
wrdata wave_a.txt v(clk) differential_a
wrdata wave_b.txt v(clk) differential_b
.endc
.end
