# snotrack

snotrack is a differential bootstrapped track-and-hold in IHP SG13G2 (sg13_lv devices, 1.2 V). It subsamples the 50 to 150 MHz output of a frequency-domain NIRS photoreceiver at 20 MS/s, so a 141.875 MHz modulation lands at 1.875 MHz. It takes the place of a Gilbert-cell mixer, whose dynamic range of about 41 dB would waste most of what the transimpedance stage delivers. Each input is sampled by a bootstrapped NMOS switch onto the bottom plate of a 0.6 pF MIM capacitor, and a flip-around stage on a folded-cascode OTA with switched-capacitor common-mode feedback holds the sample for the converter. A small capacitor from each x node to the opposite output cancels the gain error of the OTA's finite gain. The sampler core is drawn and extracted, and the other blocks are hand-written transistor netlists. snotrack_dual puts two such channels on one clock generator and one bias block, for the phase detector that compares their IFs.

```
            snotrack_sampler                      snotrack_switches, snotrack_ota, snotrack_cmfb
 inp --50R-- S1p (boot) --ap--||Cs--xp--+--S2--vcmi     +------------S3p (phi2)------------+
                          |             |               |                                  |
                          +-------------(dummy to an)   +--[ OTA ]--outp--+-- 2 pF         |
                                        +--S2 (xp-xn)      [     ]--outn--+-- 2 pF         |
 inn --50R-- S1n (boot) --an--||Cs--xn--+--S2--vcmi     +------------S3n (phi2)------------+
                                                         S4 (phi1) shorts outp to outn
 clk, en --> snotrack_clkgen --> phi1 phi1b phi1e phi2 phi2b
 ibias, en --> snotrack_bias --> vbp vbpc vbnc vbn vbcm vocm vcmi
```

![Layout of the sampler core, p side on the left](doc/layout.png)

The picture shows the drawn sampler core (115.3 by 58.4 um), made by `make layout-png` from the GDS that `layout/snotrack_sampler.py` writes.

## Two channels

A frequency-domain NIRS measurement compares the phase of the modulated light at two source-detector distances. snotrack_dual (`circuits/snotrack_dual.spice`) samples both photoreceiver outputs on one clock, so each IF keeps the phase of its RF input, and 1 ps of skew between the channels is 0.051 degrees at 141.875 MHz. Each channel (snotrack_channel) holds the sampler, the switches, the OTA and the CMFB of the single channel with the same wire loads. One clock generator and one bias block sit between the channels, and every phase and bias line carries an equal wire load to each side, so the skew that is left comes from the two S1 and S2 paths. The phase drivers of snotrack_clkgen are sized for the two channels, and the single channel keeps every row with the same clock generator.

```
 inp_a, inn_a --> snotrack_channel a --> outp_a, outn_a --> converter a
                        ^  phi1 phi1b phi1e phi2 phi2b, vbp vbpc vbnc vbn vbcm vocm vcmi
 clk, en --> snotrack_clkgen --+                              (equal wire loads to a and b)
 ibias, en --> snotrack_bias --+
                        v
 inp_b, inn_b --> snotrack_channel b --> outp_b, outn_b --> converter b
```

| Port | Direction | Description |
|---|---|---|
| inp_a, inn_a, inp_b, inn_b | input | differential inputs of channels a and b, as inp and inn of the single channel |
| outp_a, outn_a, outp_b, outn_b | output | held outputs of channels a and b, each for a 1 pF differential converter input |
| clk | input | 20 MHz sampling clock shared by both channels, high for track |
| en | input | high to run both channels |
| ibias | input | 20 uA bias current for both channels |
| vdd, vss | supply | 1.08 to 1.32 V |

The coarse-fine phase detector that follows the two channels is described below.

## Phase detector

The coarse-fine phase detector measures the phase of channel b's IF against channel a's. The held output of each channel returns to zero in track, so its average carries the IF at half the held amplitude. snotrack_lpf smooths it with a passive RC of 0.5 us per side. snotrack_zcd, a comparator without hysteresis whose offset is stored while zero is high, marks each zero crossing, and snotrack_tdl delays its output through 80 current-starved stages of about 1 ns. At every rising clk edge the logic latches the 80 taps of each line, so the position of a transition along the line gives the time from the crossing to the clock edge, and a 16-bit counter gives the coarse time. snotrack_swap crosses the two filters over to the two comparators between the two halves of each result, so the comparators' and lines' own delays and offsets cancel in the mean. The logic averages the rising and the falling crossings, unwraps every value to within half a cycle of the first, and gives one 18-bit phase per result.

```
 outp_a outn_a --> snotrack_lpf a --+                +--> snotrack_zcd 0 --zc0--> snotrack_tdl 0 --tap0[79:0]--+
                                    snotrack_swap                                                              snotrack_phase --> phase[17:0], phase_valid, no_crossing
 outp_b outn_b --> snotrack_lpf b --+                +--> snotrack_zcd 1 --zc1--> snotrack_tdl 1 --tap1[79:0]--+
                                    ^ swap, swapb         ^ zero                  ^ cal, clk                       ^ clk, rst_n, enable, average[2:0]
```

snotrack_pd (`circuits/snotrack_pd.spice`) holds the analog part, and snotrack_phase (`rtl/snotrack_phase.sv`) is synthesisable SystemVerilog that holds the tap latches.

| Port of snotrack_pd | Direction | Description |
|---|---|---|
| outp_a, outn_a, outp_b, outn_b | input | held outputs of snotrack_dual |
| clk | input | the 20 MHz sampling clock |
| swap, swapb | input | swap high sends channel a to comparator 1 and b to comparator 0; swapb is its complement |
| zero | input | high to store the comparators' offsets, for 2 clock cycles |
| cal | input | high to send clk down both delay lines in place of the comparator outputs |
| tap0_0 to tap0_79, tap1_0 to tap1_79 | output | the lines' taps, tap 0 nearest the input; even taps are inverted |
| en | input | high to run; low turns every bias current off |
| vdd, vss | supply | 1.08 to 1.32 V |

| Port of snotrack_phase | Direction | Description |
|---|---|---|
| clk | input | the 20 MHz sampling clock |
| rst_n | input | asynchronous reset, active low |
| enable | input | high to measure |
| average[2:0] | input | 2^average IF periods in each swap state, 0 to 6 |
| tap0[79:0], tap1[79:0] | input | the taps of lines 0 and 1 |
| swap, zero, cal | output | to snotrack_pd |
| phase[17:0] | output | phase of b against a, positive when b lags, 360/2^18 degrees a step |
| phase_valid | output | high for one clk cycle when a new result is on phase |
| no_crossing | output | high while a channel has given no crossing for two expected IF periods; phase_valid stays low |

At enable the logic stores the offsets and calibrates both lines at once. The first store after power-up does not finish in its two clock cycles, because the 1 pF hold capacitors charge through 500 kohm, so the first results after enable carry the comparators' own offsets until the stores at the start of later results have charged them, and over mismatch that first store fails the 1 mV row; the phase error that this leaves in the first results has not been measured. With cal high a line carries clk, and the tap that the rising edge launched one period earlier has reached gives F, the line's taps per period, to a whole tap. A transition that shows in two consecutive tap words moves by floor(F) or ceil(F) taps, as often as F's fraction says, so the logic refines F from those moves, to about 0.05 tap after about 100 of them. Each timestamp is n - m/F with its own line's F. Noise that toggles the comparator at a crossing is taken as the midpoint of the first and last transitions within a window of 4 clock cycles. Each swap, and the offset store and calibration at the start of each result, is placed in the longest interval without a crossing of either channel, and the logic ignores the lines while they act. At an IF of 1 MHz a calibration does not fit into a quarter period, so it runs at the start of the result and blanks about one crossing of each channel. The first result comes 3.8 IF periods after enable at 250 kHz with 150 degrees between the channels, and 4.6 at 1 MHz with 90 degrees (phase_bench). The delay depends on the phase, which sets where the longest interval without a crossing lies, and phase_bench allows 5.5 periods. Yosys synthesises the logic to 21873 cells, 1326 of them flip-flops.

### Results of the phase detector

The figures below come from the clean-clone `.ci/run` of revision a2d7673 (2026-12-21), on the schematics (the detector is not drawn yet), except the phase error at fast and slow_cold, which comes from `signoff sim` runs of the same circuits. The rows are the project's own, in `signoff/snotrack.toml`, and CI runs all of them except the chain, pd_function at typ alone.

| Row (limit) | Bench | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| comparator delay, 20 mV against 0.2 V peak at 10 kHz (at most 10 ns) | zcd | 2.95 | 3.93 | 5.35 | 2.30 |
| comparator offset after a store that follows an earlier one (at most 1 mV) | zcd | 0.096 | 0.056 | 0.028 | 0.079 |
| delay-line taps per clock period (33 to 72) | tdl | 52 | 46 | 45 | 51 |
| delay-line stage delay (0.7 to 1.5 ns) | tdl | 0.941 | 1.067 | 1.103 | 0.965 |
| delay-line span (at least 1.1 periods) | tdl | 1.51 | 1.71 | 1.76 | 1.54 |
| taps out of order (0) | tdl | 0 | 0 | 0 | 0 |
| phase error at 250 kHz, equal and b at -20 dB (at most 0.2 degrees) | pd_function | 0.757, 0.630 | not run | 0.782, stopped | 1.121, 0.270 |
| failed cases of the logic's testbench (0 of 14) | phase_bench | 0 | | | |

The phase error misses its limit. With 137.29 degrees applied, the first result reads 138.05 degrees at typ, while the logic's own testbench reads 149.99 against 150 degrees at the same IF from modelled lines, so the cause lies in the analog detector or in what the model of the lines leaves out, and it is not found yet. The run at slow_cold with b at -20 dB stopped with "timestep too small". The whole chain (`make chain`) has not given a result yet, because a run takes well over an hour of CPU time. These items stand in `signoff/pending`.

| Command | What it runs | Figures |
|---|---|---|
| `make sim BENCH=zcd CORNER=...` | the comparator from the filter, ramps at the two slopes and both input common modes | delay_difference_ns, offset_mv |
| `make sim BENCH=tdl CORNER=...` | one calibration and one launch of a delay line | taps_per_period, taps_out_of_order, stage_delay_ns, span_periods |
| `make sim BENCH=pd_function CORNER=...` | snotrack_pd with the logic in Icarus (d_cosim), two cases side by side, about 28 CPU-minutes each | phase_error_deg |
| `make phase-bench` | the logic's self-checking testbench, about 30 s | failures |
| `make chain CORNER=...` | snotrack_dual, snotrack_pd and the logic from two 61 MHz tones, outside CI | phase_error_deg |

## Results

All figures below come from the `.ci/run` of revision dc857d6 on a clean clone (2026-12-21), which ran `signoff run` on both configurations and exited 0; the run of 177d7d6 before it gave the same figure for every row, and so did the clean-clone run of a2d7673, which added the phase detector's rows. In every bench of `signoff/snotrack.toml` the sampler core is the netlist extracted from its layout, and the other blocks are their schematics with estimated wire loads for the routing outside the core (signoff labels such rows "on the schematic", because not every block is extracted). The stress row, which the specification sets on the schematic, therefore also runs with the extracted core. The bench that makes each figure is named, and `make sim BENCH=... CORNER=...` runs it alone. Noise is an estimate from .noise at 70 C, because ngspice has no periodic noise analysis. The [datasheet](doc/datasheet.md) gives the same figures as minimum, typical and maximum, together with the crossings, with its plots.

| Row (limit) | Bench | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| held-sample error (at most 1 %FS) | func | 0.010 | 0.109 | 0.009 | 0.055 |
| the same over 20 mismatch samples, mean plus 3 sigma (project row, at most 1 %FS) | func | 0.61 | | | |
| SFDR at 141.875 MHz (at least 58 dBc, stretch 64) | sfdr | 86.8 | 78.3 | 85.9 | 87.6 |
| SFDR over 5 mismatch samples (at least 58 dBc) | sfdr | 85.7 to 87.1 | | | |
| SFDR with the input common mode at vdd/2 + 0.1 V (project row) | sfdr | | | 84.2 | |
| SFDR at 1.08 V and 70 C, input common mode at vdd/2 + 0.1 V (project row, stretch 64 dBc met) | sfdr | | | | 71.7 |
| track bandwidth (at least 500 MHz) | track_bw | 1492 | 1066 | 1110 | 1875 |
| S1 turn-on after the rising clk edge (project row, at most 14 ns) | track_bw | 4.8 | 9.3 | 11.9 | 2.7 |
| hold settling to 0.1% (at most 22 ns) | settle | 10.5 | 13.1 | 12.2 | 8.6 |
| hold feedthrough at 140 MHz (at most -55 dB) | feedthrough | -94.3 | -101.1 | -93.1 | -93.3 |
| device stress (at most 1.42 V, fast) | vstress | | | | 1.374 |
| device stress at 70 C (project row, at most 1.42 V) | vstress | | | | 1.370 |
| input-referred noise at 70 C (at most 200 uVrms) | noise | 180.2 | 176.1 | | |
| supply power (at most 3.5 mW, typ) | power | 1.66 | | | |
| differential phase margin (at least 60 deg) | loop | 84.6 | 83.7 | 81.1 | 84.7 |
| common-mode phase margin, worse load (at least 45 deg) | loop | 85.9 | 86.3 | 85.6 | 85.7 |
| start-up, worse of power-up and enable (at most 1000 ns) | startup | 347 | 397 | 397 | 347 |
| output common mode at the first sample, worst bench (at most 10 mV) | all | 1.6 | 2.5 | 4.4 | 2.0 |
| the same with the input common mode at vdd/2 - 0.1 V (project row) | func | | | 2.6 | |
| the same over 15 mismatch samples (at most 10 mV) | sfdr, aperture | 3.6 | | | |
| model SFDR against the extracted-core transistors at 141.875 MHz (at most 3 dB) | model | 0.55 | 1.58 | 2.55 | 0.93 |
| the same at 61.875 MHz (project row, at most 3 dB) | model | | | 1.81 | |
| power-down: ibias node, supply current | powerdown | | | | 5.6 mV, 23.4 uA |

The noise splits into 149 uVrms sampled on the x nodes and 101 uVrms from the hold stage at typ and 70 C, with β = 0.75 since the input pair grew to 96 um for its offset. The SFDR stays HD3-limited at slow, where the hold stage sets it, and the sfdr bench prints the HD3 of the charge frozen on the x nodes (sampled_hd3_dbc) beside that of the held output, so you can tell the track path from the hold stage. Over the 20 mismatch samples of func the held-sample error averages 0.263 %FS (worst 0.525 %FS), with an input-referred offset sigma of 2.28 mV and a gain error of -0.012 ± 0.007%. The vstress bench raises en at five phases of one clock period (255, 270, 282, 294 and 299 ns, the last 1 ns before the rising edge) and keeps the worst device of the five runs. At slow_cold the transient benches func, sfdr and track_bw reach their first operating point only through ngspice's transient fallback (a signoff note). Their warm-up cycles settle it, and the common-mode rows check the state at the first measured sample.

snotrack_dual was run at typ with both channels on its one clock generator:

| Row (limit) | Bench | typ |
|---|---|---|
| held-sample error, worse channel (project row, at most 1 %FS) | dual_func | 0.011 |
| SFDR at 141.875 MHz, worse channel (project row, at least 58 dBc) | dual_sfdr | 85.5 |
| output common mode at the first sample, worse channel and bench (project row, at most 10 mV) | dual_func, dual_sfdr | 2.0 |
| crosstalk of a full-scale tone on a into b at rest (project row, at most -90 dBc) | crosstalk | -151.0 |
| channel skew sigma, 10 samples (locked stretch row at most 1 ps; project stretch row at most 0.3 ps, missed) | aperture | 0.373 |

The 0.3 ps of channel skew that the phase measurement aims at is not reached yet, and `signoff/pending` says what was tried. The skew's drift over supply and temperature is not run yet.

`signoff/sampler.toml` judges the drawn core alone on its extracted netlist: no DRC errors in the PDK's KLayout deck (density and antenna rules not run), an LVS match against both circuit files, a cell area of 6727 um², and the planted fault cs_small (one Cs drawn 20% small) caught by LVS. It ended with SIGNOFF PASS.

| Row (limit) | Bench | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| core track bandwidth (at least 500 MHz) | core_bw | 1494 | 1068 | 1112 | 1879 |

`signoff run signoff/snotrack.toml` ended with SIGNOFF PASS: all 47 of its spec items passed. All four planted faults were caught: S4 on phi2 and the Cb bottom plate on vss by function_typ, the same Cb fault by the model's own row model_sfdr_typ, and the sequencer's valid counter one bit short by logic_bench. `signoff/pending` lists the parts of the phase detector that are not built yet and the two aims above.

The real-number model `model/snotrack_th.sv` ([doc/model.md](doc/model.md)) is characterised at each corner by three short decks on the same netlist: the track path, the charge frozen at the sampling instant, and the hold stage. The charge frozen at the sampling instant is fitted at the tone of each comparison in CI, and at 61.875, 101.875 and 141.875 MHz for the spectra, between which the model interpolates. Its 4096-point spectra from 50 to 150 MHz are in [doc/spectra.md](doc/spectra.md), from `make spectra`.

The sequencer passed its self-checking testbench around the model (logic_bench, 0 failures) and its reset test (logic_reset, 0 unknown outputs). The stock OpenROAD flow routed it with 0 violations, 28.897 ns of setup slack at slow and 0.128 ns of hold slack at fast.

The crossings that CI does not run (fast and hot at 1.08 V, passives against transistors, and the input common mode 0.1 V either side of vdd/2) are recorded in [doc/crossings.md](doc/crossings.md), generated by `make crossings`. The worst of them, sfdr at fast with 1.08 V, 70 C and the input common mode 0.1 V high, is a row of `signoff/snotrack.toml` (sfdr_fast_hot_low), as are the two cases at slow_cold with the input common mode shifted (sfdr_input_high and common_mode_input_low).

### Sign-off cost

The clean-clone `.ci/run` of a2d7673, alone on the machine, took 52.4 minutes on 8 cores and 260.5 minutes of user CPU time (`time bash .ci/run`). That is over the 200 minutes that keep a 2-core machine inside CI's 120 minutes, and the excess stands in `signoff/pending` (signoff_cost). The phase detector's rows added about 60 minutes: pd_function runs its two cases side by side, each about 25 CPU-minutes, and zcd, tdl and phase_bench about 7 minutes together. The run ended with SIGNOFF PASS for the sampler and SIGNOFF OPEN for snotrack, whose one failed item (phase_detector) is on the pending list. `python3 scripts/signoff_cost.py build/signoff/snotrack build/signoff/sampler` prints the simulation time of a run by bench, timing each run from the creation of its log, so that a run waiting for a free core is not counted. It times a run as one process, so pd_function, which runs two ngspice processes at once, counts at about half its CPU time.

| Bench | Runs | CPU-minutes | Per run |
|---|---|---|---|
| sfdr | 11 | 49.8 | 4.53 |
| model | 5 | 46.1 | 9.22 |
| func, with the mismatch samples | 25 | 30.8 | 1.23 |
| pd_function, two cases at once (counted as one process) | 1 | 22.2 | 22.24 |
| aperture, on snotrack_dual | 10 | 17.1 | 1.71 |
| vstress | 2 | 10.9 | 5.46 |
| startup | 4 | 7.8 | 1.96 |
| track_bw | 4 | 7.0 | 1.76 |
| dual_sfdr | 1 | 6.0 | 6.05 |
| crosstalk | 1 | 6.0 | 5.98 |
| core_bw (sampler) | 4 | 4.0 | 0.99 |
| tdl | 4 | 3.9 | 0.99 |
| zcd | 4 | 2.7 | 0.67 |
| loop, settle, feedthrough, noise, power, powerdown | 16 | 16.3 | |
| model_typ | 1 | 3.3 | 3.33 |
| seq_flow, seq_bench, seq_reset, phase_bench | 4 | 5.0 | |
| dual_func | 1 | 1.7 | 1.68 |
| planted faults (func twice, model_typ, seq_bench) | 4 | 4.9 | |
| all simulations | | 245.8 | |

The model benches fit the charge frozen at the sampling instant at the tone of their comparison alone, which gives the model the same terms there as the three-tone fit of the spectra. The model bench runs the transistor SFDR deck at each corner itself, beside the sfdr bench, because benches share no results.

## Getting started

The project needs ngspice 45 with OSDI, KLayout, Magic and Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine. Each first installs the Python packages of `requirements.txt`.

| Command | What it runs |
|---|---|
| `make sfdr` | the main job: the SFDR bench at the typical corner (under 5 minutes on one thread) |
| `make test` | the tests: the measurement tests, the layout, then `signoff run` on every configuration in `signoff/`, and the pending list (the whole of CI) |

| Other target | What it runs |
|---|---|
| `make sim BENCH=settle CORNER=slow` | one bench at one corner |
| `make layout`, `make layout-png` | the GDS of the sampler core under `build/layout/`, and its picture |
| `make step-check` | the SFDR bench at typ with the step limit at 80 ps and at 40 ps |
| `make datasheet RUN=build/signoff CROSSINGS=build/crossings` | the datasheet and its plots from the last whole sign-off run and the last crossings run |
| `make crossings` | each block's shortest bench and sfdr at the crossings, written to `doc/crossings.md` |
| `make model CORNER=slow` | the model bench at one corner: characterisation, model and transistor SFDR at 141.875 MHz, and at 61.875 MHz where the row model_agreement_low asks |
| `make spectra` | the model, fitted at 61.875, 101.875 and 141.875 MHz, at 11 tones and every corner, written to `doc/spectra.md` |
| `python3 scripts/signoff_cost.py build/signoff/snotrack build/signoff/sampler` | the simulation time of the last sign-off, by bench |


## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, vdd/2 common mode, 0.8 Vpp differential full scale, from a 100 ohm differential source |
| outp, outn | output | held output, vocm = vdd/2 common mode, for a 1 pF differential converter input |
| clk | input | 20 MHz sampling clock, high for track; the sample is taken on the falling edge |
| en | input | high to run; low parks the phases in hold and turns the bias off |
| ibias | input | 20 uA bias current into the block |
| vdd, vss | supply | 1.08 to 1.32 V |

The converter should sample the output 22 ns after the falling clock edge.

## Drawn core

The sampler core (`snotrack_sampler`: both bootstrapped switches, their bootstrap capacitors, both sampling capacitors and the feedthrough replicas) is drawn from the PDK's PCells by `layout/snotrack_sampler.py`. `make layout` writes `build/layout/snotrack_sampler.gds`, which is never committed.

The two halves mirror each other about the vertical centre line. The sampling capacitors sit in the middle, and their top plates (xp, xn) come out on TopMetal1 at the centre line. The bootstrap capacitors sit outside them. Below the capacitors, the transistors of each side lie in one row inside a ptap guard ring, with the feedthrough replica nearest the centre line, then S1, then the rest of the bootstrap circuit. Sources and drains rise on Metal2 to one Metal3 track per net above the row, and gates fall to tracks below it. pgate takes the last track below the row, beside the start resistor's track alone, because the rising gate coupled into it from the next track and held S1 off for most of the track phase at slow_cold. Each input track crosses the centre line to the replica of the other side, and a vss track separates the input tracks from the a tracks. The rhigh start resistors lie along the bottom edge, each as three series segments of the PCell.

Every device size is in the table at the top of the script, next to its schematic name. When you change a size in `circuits/snotrack_sampler.spice` or `circuits/snotrack_bootstrap.spice`, change the same entry there, then run `signoff run signoff/sampler.toml`, because LVS compares every size.

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal3 | outer end of each input track |
| ap, an | Metal3 | a track under each sampling capacitor |
| xp, xn | TopMetal1 | sampling-capacitor top plates at the centre line |
| phi1, phi1b, vdd, vss | Metal3 | right end of the shared tracks |

The core bench core_bw drives the core through 50 ohm per side, runs `snotrack_clkgen` on the 20 MHz clock, and loads the core with S2, S3 and S4, the OTA input pair with its bias, and the outputs at vdd/2. Like track_bw, it prints the turn-on time of S1 and measures the gain in an 8 ns window from 16 ns after a rising clk edge, inside a real track phase. The wire loads in `circuits/snotrack.spice` cover only the routing between the core and the other blocks.

## Sequencer

The sequencer `snotrack_seq` powers the track-and-hold and tells the converter which held samples to keep. It runs on the 20 MHz sampling clock and acts on its rising edges.

| Port | Direction | Description |
|---|---|---|
| clk | input | 20 MHz sampling clock, shared with the track-and-hold |
| rst_n | input | asynchronous reset, active low |
| enable | input | high to run, from the system |
| en | output | en of the track-and-hold |
| valid | output | high while the held samples are good |
| frame | output | high for one cycle at the 32nd valid sample of each record |

The first rising clk edge that sees enable high sets the register enable_seen, and en rises on the next edge. valid rises VALID_CYCLES edges after en. Its value of 12 (600 ns) covers the worst ready time of the startup bench, 397 ns at slow and slow_cold in the CI run above and 497 ns at slow in an earlier design, and it may be raised to 16 at most. While valid is high, frame is high in every 32nd cycle, the length of a coherent record, so the converter reads the last sample of each record with frame high.

enable and rst_n together clear every register asynchronously, and the outputs are gated with the same clear. en and valid therefore fall within a gate delay of enable, also with the clock stopped, and every start counts the full VALID_CYCLES again. Only enable_seen can go metastable when the clear is released near a clock edge, because every other register then holds 0 with 0 at its input, so en is a synchronised copy of enable.

A reset held low from power-up clears the registers without an edge on rst_n, so rst_n may rise before the first clk edge, with enable already high, and every output is still known from time zero. The clear is an `always_comb` rather than a continuous assignment for this reason, because a simulator evaluates it after the registers' process has started.

| Command | What it runs | Figures |
|---|---|---|
| `make seq-bench` | the self-checking testbench around the model; `MODEL=FILE` takes another model file | failures |
| `make seq-reset` | the reset test in Icarus | unknown_outputs |
| `make seq-flow` | the stock OpenROAD-flow-scripts flow for ihp-sg13g2, written to `build/flow/` | route_violations, setup_slack_ns, hold_slack_ns |

The testbench drives a 1.875 MHz full-scale tone (three periods in a 32-sample record) and reads the held output 22 ns after every falling clock edge while valid is high. Each reading must lie within 2 %FS of the differential input at the falling edge, with its common mode within 0.1 V of 0.6 V. The testbench also checks the en and valid delays, the position and period of frame, and the fall of en and valid within 1 ns of enable with the clock running, stopped low and stopped high, each followed by a full restart. The reset test reads every output each nanosecond from time zero, with rst_n low from the start and asserted again with enable low and high and with the clock running and stopped. A second sequencer on the same clock holds rst_n low from time zero and releases it with enable high 15 ns before the first rising clk edge, and must reach valid.

The flow times the block at 50 ns at both Liberty corners (CORNERS = slow fast) with a 5% derate, early and late, 0.2 ns of setup and 0.05 ns of hold uncertainty, and a fifth of the period outside the block on every port. It runs on two threads and takes about two minutes. On this revision it gave 0 routing violations, 28.897 ns of setup slack (slow) and 0.128 ns of hold slack (fast).

The planted fault valid_counter_short declares the start counter one bit short, so valid never rises, and logic_bench catches it.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, and the top `snotrack.spice` with its wire loads |
| `benches/` | the ngspice testbenches that the sign-off runs |
| `layout/` | the KLayout script that draws the sampler core, and the one that pictures it |
| `model/` | the real-number model `snotrack_th.sv` and its tone testbench |
| `measure/` | the FFT (`spectrum.py`), the device-stress reader (`stress.py`) and the model fits (`model_fit.py`) |
| `scripts/` | the crossings run, the sign-off cost summary, the model bench and spectra, the phase detector's co-simulation bench, and the datasheet and its plots |
| `rtl/` | the sequencer and the phase logic in SystemVerilog |
| `flow/` | the OpenROAD flow settings, constraints and script for the sequencer |
| `tests/` | tests of the measurements, the model and the phase result reader, the sequencer's testbenches in `tests/seq/`, the phase logic's testbench in `tests/phase/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its plots, design notes, the design review, the crossings record, the model guide and its spectra, and the layout picture |
