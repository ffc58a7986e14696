* SFDR of both channels at 141.875 MHz
.include ../circuits/snotrack_dual.spice
* Same step control as the single-channel SFDR bench, an 80 ps limit with reltol=3e-4. The worse
* channel read 86.02, 87.98 and 86.15 dBc at 80, 40 and 20 ps (typ, extracted core), so the
* limit is not what scatters the third harmonic near -87 dBc, and 80 ps costs 55% of 20 ps.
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

* 0.8 Vpp differential tones around vdd/2, b a quarter period behind a
vtone_ap source_ap 0 sin({vdd/2} 0.2 141.875meg 0 0 0)
vtone_an source_an 0 sin({vdd/2} -0.2 141.875meg 0 0 0)
vtone_bp source_bp 0 sin({vdd/2} 0.2 141.875meg 0 0 -90)
vtone_bn source_bn 0 sin({vdd/2} -0.2 141.875meg 0 0 -90)

* receiver outputs, 50 ohm per side
rsource_ap source_ap inp_a 50
rsource_an source_an inn_a 50
rsource_bp source_bp inp_b 50
rsource_bn source_bn inn_b 50

* converter inputs, 1 pF differential as 2 pF per side
xload_ap outp_a 0 cap_cmim w=36.5u l=36.5u
xload_an outn_a 0 cap_cmim w=36.5u l=36.5u
xload_bp outp_b 0 cap_cmim w=36.5u l=36.5u
xload_bn outn_b 0 cap_cmim w=36.5u l=36.5u

xdut inp_a inn_a inp_b inn_b outp_a outn_a outp_b outn_b clk en ibias vdd 0 snotrack_dual

.control
echo "step limit $&limit s"
save v(clk) v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(xdut.vocm)

* run four warm-up cycles and 32 samples
tran $&limit 1800n 0 $&limit

* read the common mode of the worse channel at the first sample, four warm-up cycles in
let first = 25.05e-9 + 4*50e-9 + 22e-9
meas tran vocm_first find v(xdut.vocm) at=$&first
meas tran out_ap find v(outp_a) at=$&first
meas tran out_an find v(outn_a) at=$&first
meas tran out_bp find v(outp_b) at=$&first
meas tran out_bn find v(outn_b) at=$&first
let cm_error_a = 1000*abs((out_ap + out_an)/2 - vocm_first)
let cm_error_b = 1000*abs((out_bp + out_bn)/2 - vocm_first)
let cm_error = cm_error_a
if cm_error_b > cm_error_a
  let cm_error = cm_error_b
end
echo "channel a $&cm_error_a mV, channel b $&cm_error_b mV"
echo "cm_error_mv = $&cm_error"

* write the held outputs for the spectra
let differential_a = v(outp_a) - v(outn_a)
let differential_b = v(outp_b) - v(outn_b)
set wr_singlescale
set wr_vecnames
wrdata wave_a.txt v(clk) differential_a
wrdata wave_b.txt v(clk) differential_b
.endc
.end
