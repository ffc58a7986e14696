* Track-mode test tones

* thirteen tones from 125 MHz to 2.5 GHz, 10 mV per side each, spread in phase
* Every tone is a multiple of 125 MHz, so each holds whole periods in an 8 ns window.
* track_gain.inc lists the same multiples.
.param fundamental=125e6 omega={2*3.141592653589793*fundamental} tone=0.01
.csparam fundamental={fundamental}
bsum tones 0 v = {tone}*(
+ sin(1*{omega}*time+0.0) + sin(2*{omega}*time+0.7) + sin(3*{omega}*time+2.8)
+ + sin(4*{omega}*time+0.017) + sin(5*{omega}*time+4.917) + sin(6*{omega}*time+4.934)
+ + sin(7*{omega}*time+0.068) + sin(8*{omega}*time+2.885) + sin(10*{omega}*time+0.819)
+ + sin(12*{omega}*time+0.153) + sin(14*{omega}*time+0.887) + sin(16*{omega}*time+3.021)
+ + sin(20*{omega}*time+0.272))
