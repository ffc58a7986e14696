# Design notes

Each entry is a failure met while designing, with its cause and its fix. Figures come from schematic simulations at the corner named.

## Sampler and bootstrap

- **Gate rose in 0.1 to 0.15 ns.** A wide top-plate PMOS and the follow device let the turn-on run away, so node a could not follow and S1 saw the whole track-start gap. The rise is now paced by a resistor-limited start path and a long-channel follow device (0.44 ns at fast, 0.63 ns at typ).
- **Bottom plate dipped below ground at track start** and put 1.53 V on the start device. The start path was returned to the bottom plate, which floats until the input device turns on. It now returns to vss.
- **Cascode Vds reached 1.46 to 1.60 V at the end of track.** A strong pull-down collapsed the cascode node while the gate was still near 2.2 V. The pull-down is narrow and current-limited, and the cascode is wide.
- **S1 stalled on at high input** when the gate pull-down went to the bottom plate, because the two series NMOS then had only vdd − vin of drive. The pull-down returns to vss, and a wide top PMOS lets the gate follow the top plate down.
- **The input device reached 1.5 to 1.7 V at the end of track** because the bottom plate fell ahead of the gate. The bottom-plate device stays at 1 um, and the release PMOS is sized so that the top PMOS stays on while the plate falls.
- **Over 9 V on an internal node at power-up** in simulation. The channel charge of a 0.3/4 um device coupled into a floating node in the model. The device was replaced by an rhigh resistor.
- **A phi1 pass device that raised the bottom plate at track start put 1.6 V on the charge PMOS,** because the top plate rose to vdd + vin while the gate was still low. The device was removed.
- **The top-plate PMOS and the follow device reached 1.41 V at fast and 70 C** (vstress). The start current through the 100 kohm rhigh rises when hot, because rhigh has a negative temperature coefficient, and it flows through the long follow device for the whole track phase. pgate then sat about 150 mV below the bottom plate. The resistor is now 300 kohm, and the worst device at fast and 70 C reads 1.356 V.

- **S1 turned on 15.2 ns into the 25 ns track phase at slow_cold on the extracted core** (5.9 ns at typ, 4.4 ns on the schematic at slow_cold). The rising gate coupled into pgate through 3.7 fF of neighbouring track, while pgate had 6.3 fF to vdd, so the top PMOS stayed barely on. pgate now takes the last track below the row, beside weak alone, and S1 turns on in 11.8, 4.8 and 2.6 ns at slow_cold, typ and fast (track_bw, extracted core). The gate rise at fast (10 to 90%) is 0.82 ns, still paced. With pgate beside phi1b the turn-on was 9.2 ns, but the falling phi1b pulled pgate down and put 1.40 V on the top PMOS in the first track after enable (fast), so that order was not kept. A PMOS capacitor of 1 or 4 um on weak gave 11.0 and 10.1 ns and was not kept. The 3 ns aimed at is not reached at slow_cold, where about 3 ns of the time passes in the clock generator before phi1 rises.

## Switches and clock generator

- **S3 had a dead zone near mid supply at slow_cold** with its PMOS wells at vdd (5.4 kohm at 0.55 V for 10/10 um). Each S3 PMOS well is tied to its own output.
- **S3 at 160 um pulled node a to −1.44 V at the end of hold** (vstress at fast). Its channel charge went into node a, which floats until S1 turns on, and the kick also coupled into the phase lines. The hold loop hardly needs a low S3 resistance (150 ohm against 0.5 pF is 75 ps), so S3 is now 40 um, about 500 ohm at slow_cold, which puts a pole near 600 MHz into the hold loop.
- **phi1b was 28 to 64 ps late** against phi1 with its real load. Its pass gate and driver were enlarged, and phi1b now leads by 15 to 24 ps.
- **Only 81 ps of dead time into hold at fast**, because phi2 was gated straight from phi1b. phi2 now waits on an inverter that senses phi1 itself (202 ps at fast).
- **Clock-generator nodes swung up to 0.39 V past the rails at fast** (vstress, 1.64 V across xe3n2). Floating stack midpoints were kicked when a gate next to them switched, and long-channel delay inverters could not hold their outputs against the devices they drive (phi1off reached 1.60 V, trackblock −0.28 V). In every stack the slow input now sits next to the rail and the clocked input next to the output, the enable latch is cleared by en directly so that the three-high stacks became two-high, stack midpoints are precharged while disabled, the delays use short-channel inverters with MIM loads, and small MIM loads (13 to 54 fF) hold the remaining weak nodes. The worst clock-generator device is now 1.35 V.
- **Aperture-delay sigma was 1.43 ps between two instances** (aperture, 10 mismatch samples at typ). Twelve mismatched copies of the clock generator spread the phi1e edge by 0.94 ps, and 0.7 ps of that was on clkb, from the 6/0.13 um clk input pull-up alone. The kit draws gate length per device with a 2 nm sigma whatever the width, and a 0.13 um PMOS loses 2.5% of its current for it. The pull-up is now 20/0.18 um, the phi1e pull-down 16 um wide and the series phi1e pull-up 0.26 um long, which halves the phi1e spread, and the sigma is 0.87 ps. Longer pull-ups (20/0.26 and 24/0.5 um) gave a slower clkb and matched no better. Of the rest, S1 moves the skew by 0.27 ps for 3.4 mV of threshold and by 0.36 ps for 2 nm of length (both sides of one instance), and the xp-xn device of S2 by 0.15 ps for 2.55 mV. Longer vcmi devices of S2 and a smaller phi1e MIM load did not move the worst sample.
- **clkb rose to 1.42 V on the rising clk edge at fast** (vstress) with a 20/0.26 um clk pull-up. The clk edge couples into clkb through the channel of the pull-up while it is still on, and that kick grows with the square of the gate length. At 0.18 um clkb peaks at 1.37 V. The worst device at fast is now 1.377 V (n0a and phi1e, kicked by the wider phi1e devices) against 1.366 V before.

- **en late in the low half of the clock started a track 0.5 ns after en** (vstress at fast, en at 299 ns: 1.4156 V on the CMFB switch PMOS xchbpp). The enable latch was open, and the bias lines and vocm had not begun to rise. en now reaches the latch through an RC hold-off (150 um rhigh into 76 fF, squared by three inverters), 20.5 ns at fast and 70 C and 47.6 ns at slow_cold, and the clear still acts at once when en falls. A second latch stage was not used, because a latch that is closed when the clock starts low is bistable at the operating point and could leave a bench disabled. vstress now raises en at 255, 270, 282, 294 and 299 ns.
- **phi1e was kicked 61 mV above vdd at the falling clk edge** (vstress at fast, 1.3813 V on xn0n1, xn0n2 and xd1n) after the phi1e pull-down was doubled to 32 um for two channels. The kick comes through the gate-drain capacitance of the pull-down while the series pull-up is still on. The phi1e MIM load is now 73 fF (7 by 7 um), and the worst device reads 1.3737 V at fast and 1.3697 V at fast and 70 C.
- **The phase drivers were sized for one channel** (snotrack_dual at typ: phi1 fell in 210 ps and phi1b rose in 242 ps with both channels on them). Every phase driver is doubled. In the dual phi1 now falls in 114 ps and phi1e in 27 ps. The single channel gets faster edges (phi1e 23 ps at typ), and its non-overlap at fast is at least 0.23 ns.
- **Channel skew of snotrack_dual was 0.35 to 0.40 ps over 10 samples** (aperture at typ, extracted core), against 0.51 ps with a clock generator for each channel. Mismatch in S2 alone gave 0.39 ps and in S1 alone 0.51 ps over five seeds each, the rest of the bootstrap 0.04 ps. The kit draws one gate length per device whatever its fingers, so the xp-xn device of S2 (18 um in four fingers) is now four separate devices. With that and the larger phi1e load the sigma is 0.373 ps over the 10 seeds, and a run with the smaller load gave 0.253 ps; with 10 samples the two differ by less than the spread of the estimate.

## Hold stage and bias

- **Mirrors were 25 to 60% off** where finger widths differed, because narrow fingers lose about 20% of their current. Every mirror now uses equal finger widths.
- **vbpc sat at 0.22 V** and put the PMOS sources in triode. The vbpc and vbnc diodes were resized.
- **The OTA tail drew 12% too much** at its larger Vds and pushed cmc 15 mV off vbcm. The tail was trimmed by four fingers.
- **The common-mode feedback needed about 20 cycles** to remove a 0.45 V error with a refresh capacitor of half the sense capacitor. The refresh capacitor is now twice the sense capacitor, and the error falls about threefold per cycle.
- **Hold noise was 160 uVrms against about 110 that the budget leaves** (noise at typ, 70 C), and β was 0.75. The fold sinks had 2.4 times the gm of the input pair, the PMOS sources added as much again, and the 64/0.25 um input pair loaded each x node with 0.17 pF. The sinks and sources now run at lower gm and higher saturation voltage, the input pair is 64/0.15 um in weak inversion, Cs is 0.6 pF, and 1 pF on each OTA output narrows the hold bandwidth. Hold noise is now 101 uVrms and β 0.83.
- **A wider input pair lost β without lowering the noise** (80/0.15 um gave β 0.81), so the pair stayed at 64 um.
- **A 48-finger tail left cmc 11 mV below vbcm at slow,** because the tail loses current at low Vds. A 49th finger brought the offset to 2 mV.
- **The output common mode was 10.9 mV off at the first measured sample at slow_cold** (func). Near mid supply at slow_cold both devices of the narrow (1/2 um) refresh gates on the vocm side sit close to threshold, so the refresh capacitors shared their charge with a 30 ns time constant against the 25 ns phase, and the loop converged only about 1.4 times per cycle. Those gates are now 4/8 um, and the error is 1.5 mV.
- **With mismatch the output common mode was up to 13 mV off vocm at the first measured sample** (sfdr and aperture mismatch samples at typ; the check first ran only on the nominal corners). A current imbalance at the fold moves the output common mode by that current over the gm of the cmc-steered devices, which carried 50 uA each. They now carry about 95 uA with the sinks two fingers shorter, and their finger width centres the offset, so ten samples of func stay within 8 mV. A four times larger vbcm replica did not help and was not kept.
- **The first track phase after enable pushed cmc 0.36 V below ground** (vstress at fast, 1.68 V on the cmc devices). With en low, the divider was switched off at its bottom, so vocm and vcmi floated to vdd, and the refresh capacitors charged to the full supply. The divider is now switched at its top, so these levels fall to vss when disabled.

- **The divider switch saw 1.48 V at enable** (vstress at fast). Its gate fell fast and kicked the divider top below ground through the gate-drain capacitance of the 40 um device. 1 pF on the divider top holds it.
- **The OTA input pair saw 1.42 V in the first hold after enable** (vstress at fast). The bias lines, each with 1.35 pF of decoupling and charged by 20 uA, were still settling, so the fold sinks were off and the tail sat at 1.3 V while the x node dipped below ground at the start of hold. The decoupling is now 0.5 pF per line.

- **Bias cascode PMOS saw 1.42 V at the end of the supply ramp** (vstress at fast). With en low, the nodes between the PMOS mirrors and their cascodes float, and the end of the ramp carried them 0.1 V above vdd. Small PMOS clamps hold them at vdd while disabled.

- **The OTA input pair saw 1.51 to 1.72 V when en rose in the low half of the clock** (vstress at fast, en at 282, 290 and 297 ns). The enable latch lets the first track start at the next rising clk edge, so the first hold came 30 to 45 ns after en. vbpc is parked at vdd while disabled and was pulled down by 10 uA into about 2 pF of cascode gates, and the vbp diode cannot conduct until its cascode gate has fallen, so the bias lines needed about 100 ns. The tail then sat at vdd while the x nodes went below ground. Every bias branch now runs at four times the bench current with the same densities, which costs about 0.25 mW, and the lines settle within about 35 ns. The worst device over four enable phases is 1.361 V at fast.
- **SFDR was 65.8 dBc at slow, third-harmonic limited and flat with input frequency** (sfdr at slow). The charge frozen on the x nodes had an HD3 of -81.6 dBc, so the hold stage made the distortion. At 1.08 V and 70 C the OTA had a DC gain of 150 at the centre and only 68 at ±0.4 V of differential output, because the fold nodes sat at 0.26 V and the PMOS sources left their cascodes about 0.1 V at the ends of the 0.34 to 0.74 V swing. The fold nodes were lowered to about 0.23 V and vbpc raised by 80 mV through the bias diodes, and the NMOS cascodes were doubled to 256 um. A DC sweep of the hold stage now predicts -79 dBc of static HD3 at slow. The SFDR is 73.2 dBc at slow and 73.4 dBc at the fast-hot-low crossing (ff, 1.08 V, 70 C, bcs passives).
- **The new bias levels moved the output common mode by about 3 mV at every corner** (func at typ, 2.8 mV off at the first measured sample against 0.1 mV before). In a DC sweep the OTA needed cmc 3.9 mV above vbcm at typ. A replica cascode at the density of the OTA cascodes made it worse (11.8 mV) and was not kept. The cmc-steered sinks now have 4 um fingers, equal to those of their replica, which leaves cmc within 0.5 mV of vbcm at typ and the first sample 1.4 mV off.
- **The output common mode was 10.4 mV off at slow_cold with the input common mode at vdd/2 - 0.1 V** (make crossings: func 10.42 mV, sfdr 10.32 mV at the first measured sample, against 10 mV; +1.5 mV at vdd/2 + 0.1 V). In hold, x sits at vcmi plus the output common mode less the held input common mode, so a low input lifts x by 0.1 V, the OTA tail nears the edge of saturation at 1.08 V, and the fold nodes lose current. The output common mode moves by that current over the gm of the cmc-steered sinks. A DC sweep of the OTA against its input common mode (x from 0.1 to 0.32 V, slow_cold) read 0.3 to -11.5 mV of cmc against vbcm. The cmc-steered sinks now carry about two fifths of the fold current (17 fingers of 4.12 um, from 10 of 4 um) and the fold sinks ten fingers (from 14), which halves that slope and centres it between slow_cold and fast: 1.3 to -5.2 mV over the same sweep. func at slow_cold with vdd/2 - 0.1 V now reads 1.1 mV (3.9 mV once the shift is ramped in after the operating point, as the next note under Benches describes); noise at slow and 70 C moved from 170.9 to 171.4 uVrms. A row of the project's own (common_mode_input_low) keeps that case.

- **The held-sample error over mismatch left little yield** (func at typ: gain error -0.81%, offset sigma 2.5 mV, so about 6% of parts missed 1 %FS). The gain error is 1/(Aβ) with an OTA gain of 160 (44 dB) at typ, where the plan had 66 dB; the NMOS cascodes have a gm/gds of about 20 and the fold nodes see about 1.9 kohm. About 70% of the offset variance came from the input pair, through its threshold and its gate length (2 nm on one device moved the offset by 0.86 mV at 64 um), 20% from the cmc-steered sinks and 8% from the fold sinks. The pair is now 96 um wide, which lowers β from 0.83 to 0.76 and raises the noise at typ and 70 C from 174 to 180 uVrms (96/0.2 um read 188 uVrms and was not kept). A 1.8 by 1.8 um capacitor from each x node to the opposite output (0.84% of Cs) adds that much positive feedback in hold, so the gain is Cs/(Cs - Cpf) over the finite loop gain, and the gain error lies between -0.19% and +0.12% over the corners. Over 20 mismatch samples at typ the offset sigma was 1.39 mV and the held-sample error 0.423 %FS at three sigma before the S2 reset device was split and the phi1e load grew; in the clean-clone CI run that followed, the same 20 seeds gave an offset sigma of 2.28 mV and 0.607 %FS at three sigma (mean 0.263, worst 0.525 %FS). Which of those two changes raised the offset was not run down.
- **The gain-compensation capacitor switched from node a through a transmission gate** put the gate's nonlinear resistance into the sampling path: the sampled HD3 at slow fell to -69 dBc and the SFDR to 73.9 dBc. Tied from x to the opposite output it needs no switch, and the sampled HD3 at slow is -97 dBc.

## Layout

- **Both inputs were open in the first LVS run.** Each input track was drawn over its own side's devices and then extended from the centre line to the opposite replica, which left a gap between the centre line and S1. The track now runs in one piece from the replica of the other side to the port.
- **DRC found pSD.b and M1.d errors.** The ptap strips of each guard ring were 0.3 um apart at the corners, so their pSD came within 0.24 um. The strips are now 0.4 um apart. The via pads on the 0.3 um source and drain stripes held 0.084 um² of Metal1 against 0.09 um², so they were widened to 0.31 by 0.30 um.
- **Feedthrough fell from -103.6 dB to -78.5 dB on the extracted core** (feedthrough at fast). The a track of each side ran next to the input track of the n side, so ap and an coupled unequally to their own inputs (4.5 and 5.2 fF). A vss track now runs between the a tracks and the input tracks. The four couplings from a to the inputs match across the sides within 0.01 fF, and the feedthrough is -92.8 dB.

- **The start resistor grew to 150 um for device stress and no longer fitted along the bottom of a half.** It is drawn as three 50 um segments of the rhigh PCell in series, stacked below one another, and LVS merges them into the one 150 um resistor of the schematic.
- **The planted fault cb_bottom_to_vss was no longer caught once the core was drawn** (sign-off run, faults). The patch tied Cb to vss in the schematic, but every bench simulates the extracted layout, so function_typ still read 0.44 %FS. The patch now ties the Cb bottom plate to the vss track in the layout script too, and the fault rebuilds the layout with `make layout`. function_typ then reads 10.3 %FS.

## Sequencer

- **en, valid and frame stayed unknown with rst_n held low from time zero** (reset test in Icarus, rst_n low by its declaration). No edge marked the start of that reset, so the asynchronous clear never ran and the registers kept x until the first clock edge. The outputs are now gated with the clear as well, so they read 0 whenever rst_n or enable is low.
- **valid stayed unknown after a reset held from time zero and released before the first clk edge** (a property test of the sequencer, written from its README, with enable already high). The gate on the outputs kept them at 0 while rst_n was low, but the registers had never been cleared, so en and valid read x from the release, and valid stayed x until enable fell, because the start counter counted from x. The clear is now an `always_comb`, which the language evaluates at time zero after the registers' process has started, so the held reset clears them without an edge. The reset test runs a second sequencer through this case.
- **The reset test saw en and valid high in reset** at the instants rst_n fell. Its reads fell on the same nanosecond as the stimulus and ran ahead of the clear. The reads now lie half a nanosecond off the stimulus.
- **The first flow run stopped in the power grid** (PDN-0185). The platform grid places 2.2 um TopMetal1 straps at a 75.6 um pitch from a 13.6 um offset, which did not fit a 45 um core. The core is now 65 um square in a 100 um die.
- **Hold repair added 23 buffers to 13 registers** (worst hold slack -0.072 ns at en_q before repair). The 0.2 ns clock uncertainty of the constraints applied to hold as well as setup. Hold now has 0.05 ns, the flow adds one buffer, and the hold slack is 0.128 ns at the fast corner.

## Benches

- **The DC operating point of the noise bench had S1 nearly off in track.** The enable latch of the clock generator holds either state while clk is high, and the operating point settled it disabled, so the phases sat in hold. The bench pulls that latch node up through a noiseless 1 kohm, as en does.
- **Operating points with 1 Tohm references were off by tens of millivolts to volts,** and at slow_cold even 1 Gohm left the common mode 83 mV off, because the gate leakage of the OTA inputs and the off-state leakage of the switches (some nanoamperes) flow through them. In the analysis the x nodes take 1 Mohm to their settled levels and cmc 1 Mohm to a DC-only servo that holds the output common mode at vocm, which leaves the loops above 250 kHz untouched. The references are 1 Gohm while the transient settles, the S1 gates take 10 Mohm, and β is measured at 10 MHz, where the references do not load x.
- **The SFDR moved 1.9 dB when the step limit was halved from 20 ps** (sfdr at typ: 84.8 dBc at 20 ps in 278 s, 83.0 dBc at 10 ps in 402 s, 82.9 dBc at 5 ps in 649 s, one thread each). The bench uses 10 ps, where halving moves the SFDR by 0.1 dB. The run then takes about 6.7 minutes, over the 5-minute aim.
- **core_bw stopped at its last time point** with "Timestep too small" when the run ended at 80 or 81 ns with an 8 ps step limit (typ). The run now ends at 80.5 ns, after the 60 to 80 ns window. At typ the 8 ps limit gives 1479.4 MHz against 1481.8 MHz at 4 ps, so the bench keeps 8 ps.
- **The noise bench lost its S1 gate references on the extracted core** (noise at typ, 70 C). The extracted netlist names the gate xswitchp_gate where the schematic has xswitchp.gate, so the references went to a new, unconnected node, and the operating-point check compared that node with itself (0.03 mV). Both names now take a reference, and the gate is sensed as their sum less the reference level, which reads right in either netlist. The check then reads 9.4 mV.

- **The SFDR run took 11.5 minutes at a 10 ps step limit** (sfdr at typ, schematic, with other runs sharing the machine), and a coarser limit alone moved the SFDR. With the truncation-error tolerance trtol tightened from 7 to 1, the step follows the waveform: 87.28, 87.06 and 86.89 dBc at 80, 40 and 10 ps, against 86.21 dBc at 10 ps with the default tolerance. The bench now runs trtol=1 with a 40 ps limit, in about 5 minutes.
- **The loop bench's operating point had no DC solution at slow_cold** (loop, extracted core). Gmin and source stepping failed, and ngspice's transient fallback left the output common mode 510 mV off, because the servo's 1 F filter cannot settle in that transient. Which servo gain converges moved with the circuit: 100 failed on the extracted core, 10 failed after the bias change, and 30 converged. The bench now tries the gains 10, 30, 100 and 3 in turn until the common mode of the operating point lands within 1 mV, and keeps the best for the analysis. Typ, slow and fast converge at 10, and slow_cold at 30. Only the first operating point, from which the settling transient starts, still falls back at slow_cold, and the analysis does not use it.
- **Only the output common mode of the loop bench's operating point was checked.** The bench now also prints the x nodes and the S1 gates against the settled transient (op_x_mv and op_gate_mv, at most 0.09 mV and 0.00001 mV over the four corners), and rows hold them.
- **track_bw took 3 minutes a corner** for 200 ns at a 4 ps limit, with three clock cycles before track. Like core_bw, it now tracks after one hold phase and runs an 8 ps limit over 80.5 ns, in 45 s. The bandwidth moved from 1492.3 to 1480.6 MHz at typ.
- **The start-up record ran to 1500 ns,** although the start-up limit is 1000 ns. The record now ends at 1150 ns, one sample past the limit from either start, so a start-up over the limit still leaves no figure. The slow corner reads 497 ns as before.
- **The aperture bench took 4.8 CPU-minutes a mismatch sample** (500 ns of two instances at a 20 ps step, four warm-up cycles). Its clock now starts low, so the operating point is the hold state with the enable latch open and every bootstrap capacitor charged, and one warm-up cycle replaces four. The step limit is 40 ps, because the skew is a difference between two instances on one time grid. The six held samples are unchanged. Seeds 1, 2, 3 and 7 at typ read -2.362, -1.832, -0.199 and -0.515 ps before and -2.364, -1.840, -0.186 and -0.515 ps after. A sample costs 1.6 to 2.5 CPU-minutes with the load of the machine, against 4.8 before (seed 7 took 321 s before and 141 s after, run side by side).
- **The output common mode of aperture sample 7 is not settled at the first measured sample** (aperture at typ, schematic core). Started in hold, it reads 10.3 mV there and 13.3 mV at the sixth sample. The earlier bench, started with clk high, read 8.6 mV after four warm-up cycles and 10.7 mV at its sixth sample. The drift comes from the hold stage under mismatch. With the extracted core in the sign-off run, the ten samples stay within 8.1 mV, so the row common_mode_aperture holds, with little margin, and the drift is not mended.
- **The sfdr bench found no operating point at slow_cold with the input common mode at vdd/2 + 0.1 V** (make crossings): gmin stepping, source stepping and the transient fallback all failed, with gmin, source-step and iteration counts raised too, and with the tone written as a B source as in func. After the OTA change func lost its operating point there as well. The bench fixture now adds the shift to the source through a 20 ns ramp, so every operating point is solved at vdd/2, and no bench measures before 60 ns. In the crossings run the case reads 89.8 dBc and 4.4 mV of common-mode error in sfdr, and 0.44 %FS in func. A row of the project's own (sfdr_input_high) keeps it.
- **Start-up, stress and settling ran at step limits finer than their figures need** (sign-off cost 207.6 CPU-minutes in the run before, 172.0 after, with the model bench added). Against the old limits at one corner each: startup at 200 ps gave the same ready time as at 50 ps (347.05 ns at typ) with 45% of the time points; vstress at 50 ps the same worst device and value as at 20 ps (1.3788 V at fast) in half the time; settle at 50 ps 10.783 ns against 10.784 ns at 20 ps (typ) in half the time; feedthrough at 50 ps -93.039 dB against -93.045 dB at 20 ps (fast) in 55% of the time; aperture at 80 ps skews within 0.002 ps of those at 40 ps on seeds 1 to 3 (typ) in 70% of the time; func at 100 ps 0.4063 %FS as at 50 ps (typ) in 70% of the time.
- **The SFDR run took 6 to 8.5 minutes on the extracted core** (sign-off run, eight runs sharing 8 cores), against the 5-minute aim. The 40 ps step limit bound most steps (63000 time points over 1800 ns), and the device evaluation took 88% of the time, so the time goes with the number of Newton iterations. An 80 ps limit with reltol=3e-4 gave 88.56, 77.95 and 90.86 dBc at typ, slow and slow_cold against 88.55, 78.13 and 91.19 dBc at 40 ps and reltol=1e-4, with 36000 time points, in about 60% of the time (290 to 330 s against 509 s at slow_cold, six runs sharing the machine). 80 against 40 ps at reltol=1e-4 moved the SFDR by 0.12 dB at typ and 0.22 dB at slow_cold. reltol=1e-3 moved it by 1.5 dB at typ and was not kept. Run alone with one other run on the machine (`make sim BENCH=sfdr`, typ), the SFDR run now takes 279 s, within the 5-minute aim.
- **signoff refused the row common_mode_input_low** ("the deck of bench func never uses {input_cm_shift}"), although the B sources of func read {vdd/2 + input_cm_shift}. signoff reads an expression after "=" only up to its first space. The shift now lives in the bench fixture, as the PWL of a voltage source, and the benches' own sources no longer name it.

- **track_bw and core_bw measured 10 to 30 ns into a track phase held open by the clock,** so a quarter of the window had S1 off at slow_cold and its end lay beyond a real 25 ns track phase. Both benches now run the clock as in use, print the turn-on time of S1 (rising clk at the pin to 90% of its final gate-source voltage, worse side), and measure the gain in an 8 ns window from 16 ns after the rising edge, where 13 tones at multiples of 125 MHz are whole. A run whose S1 is not on by 16 ns prints no bandwidth.
- **dual_func compared channel a with the negated level** (99.999 %FS in its first run), because ngspice read the word a in `if $channel eq a` as a vector. The bench loops over the sign of the level instead.
- **The crosstalk figure depends on the warm-up** (crosstalk at typ: -103.6, -106.3 and -110.8 dBc with two, three and four cycles skipped). Channel b at rest settles to its own 23.5 uV offset over about ten cycles, and that drift, not coupling from a, sets the figure. Four cycles are kept, as in sfdr; the figure errs high.
- **signoff_cost.py counted the wait for a free core as run time.** signoff writes each run's command file before the run waits for a core, and the script timed runs from that file. It now times each run from the creation of its log and says so where a file system gives no creation time. The 284 CPU-minutes that it printed for an earlier run therefore overstate that run.
- **Start-up, settling, feedthrough, power, power-down and noise ran at step limits finer than their figures need.** Halving runs at the corner where each is tightest: startup at 400 ps and reltol 1e-3 gave the same ready times as 200 ps at 1e-4 (347.05 and 397.05 ns at typ and slow_cold, held samples within 0.015 mV), settle at 100 ps 13.015 ns against 13.021 ns at 50 ps (slow), feedthrough at 100 ps -93.339 dB against -93.359 dB (fast), power at 200 ps 1.66329 mW against 1.66328 mW (typ), power-down at 500 ps 23.38 uA against 23.35 uA (fast), noise at 200 ps 175.638 uVrms both (slow, 70 C). A 200 ps limit in loop saved nothing and was reverted. sfdr at 160 ps moved the SFDR by 1.9 dB at typ and stays at 80 ps.

## Phase detector

Figures in this section come from the schematic benches named, at typ unless the entry says otherwise.

- **The comparator's output gate sat 0.2 V off the balance point of the stage before it** (zcd, first cut with a NAND on the second stage's output), which left 1.4 to 1.7 mV of offset after the store and a delay difference of 49 ns. The decision stage is now a replica of the second stage's sink diode, fed by a mirror of the first stage's load, so it trips where the second stage balances.
- **An NMOS-only input leg could not pass 0.76 V at slow_cold,** and the offset read 1.2 mV at an input common mode of 0.66 V. The leg is a transmission gate.
- **A capacitor-coupled offset store drooped** by 0.46 mV in one period of a 5 kHz IF, because the floating second-stage gates swing with the signal and leak. The offset is now corrected by an auxiliary input pair whose gates sit on 1 pF hold capacitors and never see the signal. Single hold switches still leaked 3 pA whenever the amplifier output swung to a rail, 60 uV a period at typ and 140 uV at fast, so each switch is split and its middle pulled to vdd between stores. The offset now moves by under 1 uV over 200 us of a full-scale IF.
- **The store loop kicked its hold capacitors** by 60 mV when zero rose with the amplifier output at a rail, and had not recovered 100 ns later at slow_cold (1.57 mV of offset). 500 kohm in series with each hold path limits the kick.
- **The delay difference missed at the slow corners with less second-stage current** (10.4 ns at slow and 10.6 ns at slow_cold with 60% of the current); a cascoded decision stage gave 9.35 ns. Both were reverted; the comparator draws 43 uA at typ.
- **Equal starved currents made the delay-line stages with a rising output 20% faster** than those with a falling one, because both halves of a starved inverter fight while its input ramps. The NMOS starver carries 1.6 times the PMOS current, and the two delays now differ by 2 to 5% (tdl at the four corners).
- **A launch 50 ns after en read a stage delay of 0.63 ns against 0.98 ns settled** (tdl), because the bias diodes charged 80 starver gates at the starved current. The diodes run at four times that current, and the bias settles to 1% within about 120 ns of en.
- **The delay-line reference lost its PMOS mirror's headroom at slow_cold** (its feedback node at 1.008 V on 1.08 V, 13% less current at 1.0 V). A wider, shorter second reference device brought the node to 0.858 V, and the current moves 1.6% between 1.08 and 1.0 V.
- **The co-simulation passed only the low 32 bits of a vector port.** In ngspice's d_cosim with Icarus, a 64-bit input port read its bit 0 alone, and bits 40 and 63 were lost. The logic's probe takes each 80-bit tap word as four 20-bit ports and joins them.
- **The phase logic's first testbench run took 478 CPU-s,** from loops over 80 taps in the logic and a per-tap model in the testbench. Vector operations, a halving search for the first and last set bit and a fast path for a quiet line brought it to about 30 s.
- **Swaps at a 1 MHz IF waited 2.3 periods for the time-out** (phase_bench), because the other channel's latest crossing was still in its noise window and missing from the history. The prediction now steps on by one crossing, and the first result comes 4.55 IF periods after enable.
- **Two planted faults in copies of the logic passed the first cases.** Counting a transition twice was hidden by the noise window, and one line's F on both lines was hidden by the swap, which cancels F errors when the crossings land on random taps. The clock-edge case now runs lines of 34.2 and 71.3 taps with b near an edge, and the burst case runs a wide burst on a and a narrow one on b. Nine faults (unwrap removed, swap removed, sign flipped, result doubled, double counting, one F for both lines, bubble filter removed, first transition in place of the midpoint, refinement removed) each fail at least one case.
- **The detector ran from a supply of about 0.3 V in its first co-simulation** (pd_function at typ). The subcircuit that joins snotrack_pd to the logic had ports named vdd and vss, and ngspice connected the detector's supply to a new node named {vdd} inside it, so the comparators' outputs and the taps rose to only 0.34 V and the logic saw no crossing in 30 us. A small deck with the same port names did not repeat it, and the cause was not found; the ports are now named supply and ground, and the expanded listing shows every device on vdd.
- **No operating point converged with the logic's bridges in the circuit** (pd_function and chain at typ). Gmin stepping, source stepping and the transient fallback all failed, while the same detector with ideal sources for swap, zero and cal converged. The benches start from initial conditions (uic), with the filters and their capacitors' inner nodes at vdd/2.
- **A run of the detector with its logic takes about 100 CPU-s per microsecond** (pd_function at typ, about 750 transistors). The delay lines hold 700 of them, every device is evaluated at every time point, and the clock and the staircase set about 1000 time points a microsecond whatever the step limit, so a 1 ns limit in place of 200 ps saved little. A reltol of 1e-3 cut the iterations by a third, but its run stopped with "timestep too small" 1.97 us into the record and is not used.
- **The detector's first result misses 0.2 degrees** (pd_function, schematic): 138.05 and 137.92 degrees at typ against 137.29 applied (equal and b at -20 dB), 136.17 and 137.02 at fast, 138.07 at slow_cold with equal amplitudes. Starting the logic 3.5 us after the filters in place of 1 us, so that the filters' start-up transient had decayed, moved the typ result by 0.01 degrees only, and a 2.5 ns step limit gave the same result code as 5 ns. At a 250 kHz IF a period is exactly 80 clocks, so every crossing lands on the same taps in every period and nothing averages the tap quantisation, and one result at average 0 holds one period in each swap state; the logic's own testbench allows 0.38 degrees for that case from modelled lines. The cause of the rest is not found yet.
- **The detector run at slow_cold with b at -20 dB stopped with "timestep too small"** 12.04 us into the record (pd_function). Another run at typ with a reltol of 1e-3 stopped the same way at 1.97 us. Not resolved yet.

## Model

Figures in this section come from the model benches at the corner named, on the extracted sampler core and the schematics of the other blocks, unless the entry says otherwise.

- **Icarus compared no parameter name in a case statement.** A `case` on a `string` against string literals made vvp stop with "%cmp/u operand width mismatch", so every line of the parameter file fell through. The names are now compared with `==` in an if chain, and a name that matches none stops the run with $fatal.
- **The model sampled 50 ps before the clock edge that the record shows.** The testbench wrote a row 50 ps before each edge and switched the clock at that row, so the spectrum read the edge at the midpoint, 50 ps late, and the held samples lagged the tone by 0.045 rad. The clock now switches halfway between the two rows, and a test compares the held samples with the tone at the falling edge.
- **A linear model read 70 dBc of SFDR in a 4096-sample record.** The testbench wrote time with seven digits, which is 100 ps at 200 us, so the read instant could fall up to 100 ps before the row of the held value and was interpolated towards the track level, by more as the record went on. Time is now written with 16 digits, and the same model reads 156 dBc.
- **Coarse input steps could jump over the fine window before a sampling edge.** The testbench steps the tone every 2 ns in track and every 40 ps from 3 ns before each falling edge, and a coarse step that started just before a window could land past it, so the model sampled an input held for 1.7 ns. A coarse step is now cut short at the start of the next window.
- **A static switch resistance predicted the wrong third harmonic of the track path.** With a 0.5 mA test current at six levels at the end of track, the even curvature of S1 was 3.7, 11.1, 12.2 and 1.6 ohm/V² at typ, slow, slow_cold and fast. On 0.6 pF that gives an HD3 of -94, -84, -83 and -101 dBc, against -92.8, -98.2, -87.8 and -93.3 dBc of sampled charge in the transistor SFDR bench. The model now takes the delay of the track path against the input level from a full-scale tone in track, which includes the input node, the x-side switches and the moving bootstrap gate.
- **The single-pole fit of the track delay read linear error as curvature.** Fitted to the tone with one pole, the delay curvature came out at 3.9 ps/V² at typ, which predicts -89 dBc of HD3, while the across signal itself held -99 dBc. The pole describes the linear response only to about 0.1%, and the u²u' term has a component at the tone that took up the rest. A gain term in the fit takes the linear error, and the curvature fell to 1.4 ps/V², which reproduces -99 dBc.
- **S1 turns on about 15 ns into track at slow_cold** (6 ns at typ, 11 ns at slow), so a window that starts 8 ns into track fitted the turn-on, which read as 4.7 pF of sampling capacitance at slow and a delay slope of 240 ps/V at slow_cold. The track deck reads the last period before the falling edge.
- **The DC sweep of the hold stage did not converge at a 1e-6 tolerance,** and at slow_cold not at 1e-5 with the common-mode servo at a gain of 10 either. The operating point is solved at 1e-4, the sweep runs at 1e-5 from zero outwards in two halves, and the servo gain is 3. Against a gain of 10 at typ, the cubic term moved from -7.83e-4 to -7.82e-4.
- **The overdrive operating point for the slew rate converged to a wrong state at slow_cold** for one sign of drive (1.5 uA of output current against 178 uA for the other). The amplifier is symmetric, so the bench drives one way only.
- **A fit to eight samples of frozen charge was too coarse to use.** A sampler deck that read the charge after each phi1e edge took 120 CPU-s at a 1e-4 tolerance, and samples eight periods apart still differed by 5 to 40 uV, so the fitted HD2 and HD3 changed sign with the number of warm-up cycles. It was not kept.
- **The model missed the transistor SFDR by 6.1 dB at slow_cold** (84.8 against 90.9 dBc, model bench). In the transistor bench the charge frozen on x has an HD3 of -87.6 dBc, 146 degrees from the phase that a compressing cubic gives, and it cancels most of the hold stage's own HD3 (-87.2 dBc from the DC sweep), so the held output reads -94.2 dBc. The model's track delay gives only -94 dBc there, so nothing cancelled the hold stage. Sampling eight DC levels showed no static cause (-135 dBc), so the charge comes from the sampling instant and depends on the slope. The sampling deck below models it.
- **The model missed the transistor SFDR by 19.6 dB at slow_cold in the clean-clone CI run of 56dd085** (model 71.3 dBc, HD2-limited, against 90.9 dBc). The hold deck's DC sweep had one point, at -3 mV of drive, that read -1.2 mV of output, on a transfer that is otherwise odd to 1e-9 V; the fit's own check only asked that the output rise with the held level, and that point still sorted into place. At that point Newton iteration did not converge within ngspice's 50 iterations, gmin and source stepping failed, and the transient fallback solved a circuit whose x nodes hang on 1 MH inductors, which do not move in its time, so the output sat near 0 V whatever the drive. At slow the first point of the falling sweep, an operating point with its own limit of 100 iterations, did the same. Both limits are now 400, no point of either sweep at any corner needs the fallback, and the fit refuses a sweep whose output does not rise with the drive. The failure first showed after the bench fixture gained its two 0 V sources, which change no DC solution.
- **The sampled charge read on a floating x node was bent by its junction capacitance.** The sampling deck runs the tone through 20 clock edges on the sampler, its switches and the clock generator, and the first cut read the charge on x in hold with the a nodes at vdd/2. There x swings by about 0.17 V, the junction capacitance on it is nonlinear, and each side read a square term of -0.2% per volt squared, with the sides 20% apart, so the model's HD2 at typ was -90 dBc against -95.8 dBc in the transistors. The deck now holds each x node at vcmi in hold with a gated transconductor into the output, as the amplifier's virtual ground does, and reads the output: at typ the square terms fell to under 1e-4 per volt squared and the model's HD2 to -97.2 dBc. With the sampling decks of the CI run of d8814bb rerun alone, a 40 ps step at a tolerance of 1e-5, or 32 samples in place of 16, moved the model's SFDR by 0.06 and 0.20 dB at typ and by 0.12 and 0.10 dB at slow_cold.
- **The charge frozen at the sampling instant is fitted at the SFDR tone only.** Each side's frozen charge, beyond its track response at that phase of the tone, is fitted as a2 u² + a3 u³ + u'(d1 u + d2 u²). With one tone, u'² is a constant less ω²u², so a term in the square of the slope cannot be told from the level terms. The frozen charge at slow_cold, read on the floating x node, had an HD3 of -93.6, -97.2 and -88.7 dBc at 61.875, 101.875 and 141.875 MHz, at 209, 192 and 3 degrees, which no single power of the frequency follows; the spectra that the model gives away from 141.875 MHz carry that approximation.
- **The model missed the transistors away from 141.875 MHz** (at slow_cold the transistors read 83.5 dBc at 61.875 MHz where the model gave about 92.5). With one tone, the slope-squared term cannot be told from the level terms, so fitting the three tones together with such a term was tried first; at slow_cold it missed the transistors by 7.3 dB at 141.875 MHz. Each side's four sampling terms are now fitted separately at 61.875, 101.875 and 141.875 MHz, and the model measures the input frequency from the input's rising zero crossings and interpolates the terms linearly between the tones. The terms are fitted against the model's own track response from the fitted delay, because at slow_cold S1 is on for less than one period of 61.875 MHz before the sampling edge. A comparison at one tone fits that tone alone, which gives the model the same terms there at a third of the cost.
- **The sampling deck found no operating point at slow_cold** when its tone and common mode came from one behavioural source, because ngspice does not ramp a behavioural source in its transient fallback. The common mode now comes from a plain source. Started with the clock low, the deck left the x nodes without a DC path (singular matrix), so it starts with the clock high.
- **24 samples a tone in the sampling deck in place of 12** moved the model's SFDR by 0.0, 0.7 and 3.4 dB at typ, slow_cold and fast (model bench), where every spur at fast lies below -95 dBc. The deck takes 24.
- **The planted fault cb_bottom_to_vss_model was no longer caught** (clean-clone CI run of 177d7d6, SIGNOFF FAIL in faults). With the Cb bottom plate on vss, the track deck's delay fit gave a time constant of 1016.5 ps, and the fit refused anything over 1 ns as no track pole, so model_typ stopped with an error instead of a low SFDR, and a crash is no catch. A weak switch is still a pole to fit: the fit now refuses only a time constant over 5 ns, a fifth of the track phase, and tests cover a 2 ns pole and an 8 ns one.
