* Bench fixture

* receiver output, 50 ohm per side
rsource_p sourcep inp 50
rsource_n sourcen inn 50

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
