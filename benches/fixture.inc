* Bench fixture

* receiver output, 50 ohm per side
rsource_p shiftp inp 50
rsource_n shiftn inn 50

* move the input common mode by input_cm_shift over the first 20 ns
* The operating point is then solved at vdd/2. At slow_cold with vdd/2 + 0.1 V every
* operating-point method failed, and no bench measures before 60 ns.
vshift_p shiftp sourcep pwl(0 0 20n {input_cm_shift})
vshift_n shiftn sourcen pwl(0 0 20n {input_cm_shift})

* clock through 50 ohm
rclock clocksource clk 50

* bench current into the bias mirror
ibias_bench vdd ibias 20u

* converter input, 1 pF differential as 2 pF per side
xload_p outp 0 cap_cmim w=36.5u l=36.5u
xload_n outn 0 cap_cmim w=36.5u l=36.5u

xdut inp inn outp outn clk en ibias vdd 0 snotrack

* input common mode away from vdd/2, for the crossings
.param input_cm_shift=0
