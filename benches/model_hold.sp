* Hold stage of the model
.include ../circuits/snotrack.spice
.include fixture.inc
.option method=gear reltol=1e-4
.param drive=0 probe_a=0 probe_x=0 probe_in=0 probe_out=0 force_r=1e12 servo=3
.param cs_w=20u cs_l=20u

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* clock low: phases in hold, enable latch open
vclock clocksource 0 0
vinput_p sourcep 0 dc {vdd/2} ac {probe_in}
vinput_n sourcen 0 dc {vdd/2} ac {probe_in} 180

* The x nodes take their level from a drive through 1 MH, which is a short at DC and leaves
* them to the capacitors above 1 Hz, so the AC analyses see the flip-around loop.
vdrive drive 0 dc {drive}
bdrive_p drive_p 0 v = v(xdut.xcore.vcmi) - v(drive)/2
bdrive_n drive_n 0 v = v(xdut.xcore.vcmi) + v(drive)/2
lx_p xdut.xcore.xp drive_p 1e6
lx_n xdut.xcore.xn drive_n 1e6

* output common mode held at vocm in place of the switched-capacitor feedback
bservo xdut.xcore.cmc 0 v = v(xdut.xcore.vbcm) + {servo}*((v(outp) + v(outn))/2 - v(xdut.xcore.vocm))

* probes for the AC analyses
iprobe_p 0 xdut.xcore.ap dc 0 ac {probe_a}
iprobe_n 0 xdut.xcore.an dc 0 ac {probe_a} 180
iprobe_xp 0 xdut.xcore.xp dc 0 ac {probe_x}
iprobe_xn 0 xdut.xcore.xn dc 0 ac {probe_x} 180
iprobe_outp 0 outp dc 0 ac {probe_out}
iprobe_outn 0 outn dc 0 ac {probe_out} 180
bforce force 0 v = v(xdut.xcore.vocm)
rforce_p outp force {force_r}
rforce_n outn force {force_r}

* a lone copy of the sampling capacitor, for its value at this corner
vcs_probe cs_probe 0 dc 0 ac 1
xcs_probe cs_probe 0 cap_cmim w={cs_w} l={cs_l}

vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k noisy=0

.control
* check the operating point
op
let cm_offset = (v(outp) + v(outn))/2 - v(xdut.xcore.vocm)
print cm_offset
let vocm_level = v(xdut.xcore.vocm)
let vcmi_level = v(xdut.xcore.vcmi)
print vocm_level vcmi_level

* Sweep the amplifier open-loop from the operating point outwards at a tight tolerance. A point,
* and the first point of a sweep, can need more than the 50 and 100 Newton iterations that
* ngspice allows by default, and its fallback, a transient, leaves the 1 MH drive open.
option reltol=1e-5 vntol=1e-8 itl1=400 itl2=400
set wr_singlescale
set wr_vecnames
dc vdrive 0 8e-3 1e-4
let differential = v(outp) - v(outn)
wrdata hold_sweep_up.txt differential
dc vdrive 0 -8e-3 -1e-4
let differential = v(outp) - v(outn)
wrdata hold_sweep_down.txt differential
option reltol=1e-4 vntol=1e-6 abstol=1e-12

* find the feedback factor from a current into the a nodes
alterparam probe_a=0.5u
reset
ac lin 1 10meg 10meg
let beta = mag((v(xdut.xcore.xp) - v(xdut.xcore.xn))/(v(xdut.xcore.ap) - v(xdut.xcore.an)))
print beta
let sample_farad = mag(i(vcs_probe))/(2*pi*10e6)
print sample_farad

* record the closed-loop response to a current into the x nodes
alterparam probe_a=0
alterparam probe_x=0.5u
reset
ac dec 20 1meg 10g
let response = mag(v(outp) - v(outn))*real(frequency)
wrdata hold_loop.txt response

* measure the feedthrough of the input in hold
alterparam probe_x=0
alterparam probe_in=0.5
reset
ac lin 1 140meg 140meg
let feedthrough = mag((v(outp) - v(outn))/(v(sourcep) - v(sourcen)))
print feedthrough

* measure the output capacitance of one side
alterparam probe_in=0
alterparam probe_out=0.5u
reset
ac lin 1 1g 1g
let out_farad = imag(0.5e-6/v(outp))/(2*pi*1e9)
print out_farad

* integrate the output noise of the hold stage
alterparam probe_out=0
reset
noise v(outp,outn) vnoise_input dec 20 100k 100g
let hold_noise = onoise_total
print hold_noise

* find the largest output current into vocm, one way as the amplifier is symmetric
alterparam force_r=1
alterparam drive=0.2
reset
op
let current = (v(outp) - v(outn))/2
print current
.endc
.end
