* SFDR at 141.875 MHz
.include ../circuits/snotrack.spice
.include fixture.inc
* A tight truncation-error tolerance sets the step where the waveform needs it. With it, 80, 40
* and 10 ps step limits gave SFDRs within 0.4 dB at typ, in half the run time of a 10 ps limit alone.
* Run at an 80 ps limit with reltol=3e-4: against 40 ps and reltol=1e-4 the SFDR moved by at most
* 0.3 dB at typ, slow and slow_cold (88.56/88.55, 77.95/78.13, 90.86/91.19 dBc), and 80 against
* 40 ps alone by at most 0.22 dB, in 60% of the time. 160 ps moved it by 1.9 dB at typ
* (86.36 against 88.25 dBc, 0.24 dB at slow_cold) with 27% fewer time points, and was not kept.
.option method=gear reltol=3e-4 trtol=1
.ic v(xdut.xcore.cmc)=0.365 v(outp)={vdd/2} v(outn)={vdd/2}
.param step=80p beta=0.83 tone=141.875meg
.csparam limit={step}
.csparam feedback={beta}

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vclock clocksource 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)

* 0.8 Vpp differential tone around vdd/2
vtone_p sourcep 0 sin({vdd/2} 0.2 {tone} 0 0 0)
vtone_n sourcen 0 sin({vdd/2} -0.2 {tone} 0 0 0)

.control
echo "step limit $&limit s"
save v(clk) v(outp) v(outn) v(xdut.xcore.vocm) v(xdut.xcore.phi1e)
+ v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.ap) v(xdut.xcore.an)
tran $&limit 1800n 0 $&limit

* read the common mode at the first sample, four warm-up cycles in
let first = 25.05e-9 + 4*50e-9 + 22e-9
meas tran out_cm find v(outp) at=$&first
meas tran out_cmn find v(outn) at=$&first
meas tran vocm_first find v(xdut.xcore.vocm) at=$&first
let cm_error = 1000*abs((out_cm + out_cmn)/2 - vocm_first)
echo "cm_error_mv = $&cm_error"

* write the held output for the spectrum
let differential = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata sfdr_wave.txt v(clk) differential

* write the charge frozen on x, referred to the input as v(a) - v(x)/beta, read after phi1e falls
let sampled = v(xdut.xcore.ap) - v(xdut.xcore.an) - (v(xdut.xcore.xp) - v(xdut.xcore.xn))/feedback
wrdata sampled_wave.txt v(xdut.xcore.phi1e) sampled
.endc
.end
