* Track-mode test tones

* thirteen tones from 50 MHz to 3 GHz, 10 mV per side each, spread in phase
.param omega=314159265.3589793 tone=0.01
bsum tones 0 v = {tone}*(
+ sin(1*{omega}*time+0.0) + sin(4*{omega}*time+0.7) + sin(8*{omega}*time+2.8)
+ + sin(10*{omega}*time+0.017) + sin(12*{omega}*time+4.917) + sin(14*{omega}*time+4.934)
+ + sin(16*{omega}*time+0.068) + sin(20*{omega}*time+2.885) + sin(24*{omega}*time+0.819)
+ + sin(30*{omega}*time+0.153) + sin(40*{omega}*time+0.887) + sin(50*{omega}*time+3.021)
+ + sin(60*{omega}*time+0.272))
