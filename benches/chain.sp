* Whole chain from two RF tones to one phase result
.include ../circuits/snotrack_dual.spice
.include ../circuits/snotrack_pd.spice
.include phase_logic.inc
.option method=gear reltol=1e-4
.ic v(xdut.xa.cmc)=0.365 v(outp_a)={vdd/2} v(outn_a)={vdd/2}
.ic v(xdut.xb.cmc)=0.365 v(outp_b)={vdd/2} v(outn_b)={vdd/2}
* Start from initial conditions, because no operating point converged with the logic's
* bridges in the circuit (gmin and source stepping and the transient fallback failed at
* typ). The filters start at vdd/2, their capacitors' inner nodes included.
.ic v(xdetector.xpd.filtp_a)={vdd/2} v(xdetector.xpd.filtn_a)={vdd/2}
.ic v(xdetector.xpd.filtp_b)={vdd/2} v(xdetector.xpd.filtn_b)={vdd/2}
.ic v(xdetector.xpd.xlpf_a.xcapp.1)={vdd/2} v(xdetector.xpd.xlpf_a.xcapn.1)={vdd/2}
.ic v(xdetector.xpd.xlpf_b.xcapp.1)={vdd/2} v(xdetector.xpd.xlpf_b.xcapn.1)={vdd/2}
.param step=200p
.csparam limit={step}
.param phase_deg=0 amplitude_b=1
.param frf=61meg

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vreset rst_n 0 pwl(0 0 60n 0 60.1n {vdd})
* Start the logic 3 us (6 tau) after the filters, whose start-up transient differs between
* the channels.
venable_logic enable 0 pwl(0 0 3u 0 3.0001u {vdd})
vclock clocksource 0 pulse({vdd} 0 25n 100p 100p 24.9n 50n)
rclock clocksource clk 50
ibias_bench vdd ibias 20u

* average 0: one IF period in each swap state
vaverage2 average2 0 0
vaverage1 average1 0 0
vaverage0 average0 0 0

* full-scale tones, b behind a by phase_deg, through 50 ohm per side
* 61 MHz lies 1 MHz above the third multiple of the clock, so each IF keeps its RF phase.
vtone_ap source_ap 0 sin({vdd/2} 0.2 {frf} 0 0 0)
vtone_an source_an 0 sin({vdd/2} -0.2 {frf} 0 0 0)
vtone_bp source_bp 0 sin({vdd/2} {0.2*amplitude_b} {frf} 0 0 {-phase_deg})
vtone_bn source_bn 0 sin({vdd/2} {-0.2*amplitude_b} {frf} 0 0 {-phase_deg})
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
xdetector outp_a outn_a outp_b outn_b clk en rst_n enable average2 average1 average0
+ swap zero cal phase_valid no_crossing vdd 0 phase_detector

.control
save v(phase_valid) v(no_crossing) v(swap) v(zero) v(cal)
stop when v(phase_valid) > 0.5
tran $&limit 15u 0 $&limit uic
.endc
.end
