* Phase detector from return-to-zero staircases
.include ../circuits/snotrack_pd.spice
.include phase_logic.inc
.option method=gear reltol=1e-4
* Start from initial conditions, because no operating point converged with the logic's
* bridges in the circuit (gmin and source stepping and the transient fallback failed at
* typ). The filters start at vdd/2, their capacitors' inner nodes included.
.ic v(xdetector.xpd.filtp_a)={vdd/2} v(xdetector.xpd.filtn_a)={vdd/2}
.ic v(xdetector.xpd.filtp_b)={vdd/2} v(xdetector.xpd.filtn_b)={vdd/2}
.ic v(xdetector.xpd.xlpf_a.xcapp.1)={vdd/2} v(xdetector.xpd.xlpf_a.xcapn.1)={vdd/2}
.ic v(xdetector.xpd.xlpf_b.xcapp.1)={vdd/2} v(xdetector.xpd.xlpf_b.xcapn.1)={vdd/2}
.param step=5n
.csparam limit={step}
.param phase_deg=0 amplitude_b=1
.param fif=250k held_peak=0.4

vsupply vdd 0 {vdd}
venable_analog en 0 pwl(0 0 20n 0 20.1n {vdd})
vreset rst_n 0 pwl(0 0 60n 0 60.1n {vdd})
* Start the logic 3.5 us (7 tau) after the filters, whose start-up transient differs between
* the channels. Started at 1 us, the first result read 138.06 against 137.29 degrees (typ).
venable_logic enable 0 pwl(0 0 3.5u 0 3.5001u {vdd})
vclock clk 0 pulse({vdd} 0 25n 500p 500p 24.5n 50n)

* average 0: one IF period in each swap state
vaverage2 average2 0 0
vaverage1 average1 0 0
vaverage0 average0 0 0

* held values, sampled at each falling clk edge and returned to zero while clk is high
* The gate opens on the falling clk edge, so the two share their time points, and floor()
* steps there while the gate is still closed.
vgate gate 0 pulse(0 1 25n 500p 500p 24.5n 50n)
bheld_a held_a 0 v = {held_peak}*v(gate)*sin(2*pi*{fif}*(25n + 50n*floor((time - 25n)/50n)))
bheld_b held_b 0 v = {amplitude_b*held_peak}*v(gate)*sin(2*pi*{fif}*(25n + 50n*floor((time - 25n)/50n)) - {phase_deg*pi/180})

* track-and-hold outputs about vdd/2
boutp_a outp_a 0 v = {vdd/2} + v(held_a)/2
boutn_a outn_a 0 v = {vdd/2} - v(held_a)/2
boutp_b outp_b 0 v = {vdd/2} + v(held_b)/2
boutn_b outn_b 0 v = {vdd/2} - v(held_b)/2

xdetector outp_a outn_a outp_b outn_b clk en rst_n enable average2 average1 average0
+ swap zero cal phase_valid no_crossing vdd 0 phase_detector

.control
save v(phase_valid) v(no_crossing) v(swap) v(zero) v(cal)
stop when v(phase_valid) > 0.5
* Run at a 5 ns step limit: against 2.5 ns the equal case gave the same result code
* (100523, 138.047 degrees, typ). The clock and the staircase set most time points.
tran $&limit 35u 0 $&limit uic
.endc
.end
