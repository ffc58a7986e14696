# snotrack

snotrack is a differential bootstrapped track-and-hold in IHP SG13G2 (sg13_lv devices, 1.2 V). It subsamples the 50 to 150 MHz output of a frequency-domain NIRS photoreceiver at 20 MS/s, so a 141.875 MHz modulation lands at 1.875 MHz. It takes the place of a Gilbert-cell mixer, whose dynamic range of about 41 dB would waste most of what the transimpedance stage delivers. Each input is sampled by a bootstrapped NMOS switch onto the bottom plate of a 0.6 pF MIM capacitor, and a flip-around stage on a folded-cascode OTA with switched-capacitor common-mode feedback holds the sample for the converter. The sampler core is drawn and extracted, and the other blocks are hand-written transistor netlists.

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

## Results

All figures below come from the `.ci/run` of revision a8fe6d3 on a clean clone (2026-12-21), which ran `signoff run` on both configurations; the run of d8814bb before it gave the same figures. Later revisions change only documents. In every bench of `signoff/snotrack.toml` the sampler core is the netlist extracted from its layout, and the other blocks are their schematics with estimated wire loads for the routing outside the core (signoff labels such rows "on the schematic", because not every block is extracted). The stress row, which the specification sets on the schematic, therefore also runs with the extracted core. The bench that makes each figure is named, and `make sim BENCH=... CORNER=...` runs it alone. Noise is an estimate from .noise at 70 C, because ngspice has no periodic noise analysis. The [datasheet](doc/datasheet.md) gives the same figures as minimum, typical and maximum, with its plots.

| Row (limit) | Bench | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| held-sample error (at most 1 %FS) | func | 0.41 | 0.50 | 0.40 | 0.34 |
| the same over 5 mismatch samples (at most 1 %FS) | func | 0.45 to 0.87 | | | |
| SFDR at 141.875 MHz (at least 58 dBc, stretch 64) | sfdr | 88.6 | 77.9 | 90.9 | 88.6 |
| SFDR over 5 mismatch samples (at least 58 dBc) | sfdr | 87.3 to 89.2 | | | |
| SFDR with the input common mode at vdd/2 + 0.1 V (project row) | sfdr | | | 89.8 | |
| track bandwidth (at least 500 MHz) | track_bw | 1493 | 946 | 895 | 1860 |
| hold settling to 0.1% (at most 22 ns) | settle | 10.8 | 13.5 | 12.6 | 8.8 |
| hold feedthrough at 140 MHz (at most -55 dB) | feedthrough | -94.0 | -99.7 | -94.9 | -93.0 |
| device stress (at most 1.42 V, fast) | vstress | | | | 1.379 |
| device stress at 70 C (project row, at most 1.42 V) | vstress | | | | 1.376 |
| input-referred noise at 70 C (at most 200 uVrms) | noise | 174.3 | 171.4 | | |
| supply power (at most 3.5 mW, typ) | power | 1.65 | | | |
| differential phase margin (at least 60 deg) | loop | 85.1 | 84.5 | 82.5 | 85.1 |
| common-mode phase margin, worse load (at least 45 deg) | loop | 86.5 | 86.8 | 86.1 | 86.3 |
| start-up, worse of power-up and enable (at most 1000 ns) | startup | 347 | 397 | 397 | 347 |
| output common mode at the first sample, worst bench (at most 10 mV) | all | 0.9 | 2.1 | 1.8 | 1.0 |
| the same with the input common mode at vdd/2 - 0.1 V (project row) | func | | | 3.9 | |
| the same over 15 mismatch samples (at most 10 mV) | sfdr, aperture | 6.1 | | | |
| aperture-delay sigma, 10 samples (stretch, at most 1 ps) | aperture | 0.51 | | | |
| model SFDR against the extracted-core transistors (at most 3 dB) | model | 1.19 | 0.69 | 1.29 | 2.32 |
| power-down: ibias node, supply current | powerdown | | | | 5.6 mV, 22.7 uA |

The noise splits into about 139 uVrms sampled on the x nodes and 104 uVrms from the hold stage at typ and 70 C (β = 0.83). The SFDR stays HD3-limited at slow, where the hold stage sets it, and the sfdr bench prints the HD3 of the charge frozen on the x nodes (sampled_hd3_dbc) beside that of the held output, so you can tell the track path from the hold stage. The vstress bench raises en at four phases of one clock period (255, 270, 282 and 294 ns, both halves of the clock) and keeps the worst device of the four runs. At slow_cold the transient benches func, sfdr, track_bw and feedthrough reach their first operating point only through ngspice's transient fallback (a signoff note). Their warm-up cycles settle it, and the common-mode rows check the state at the first measured sample.

`signoff/sampler.toml` judges the drawn core alone on its extracted netlist: no DRC errors in the PDK's KLayout deck (density and antenna rules not run), an LVS match against both circuit files, a cell area of 6727 um², and the planted fault cs_small (one Cs drawn 20% small) caught by LVS. It ended with SIGNOFF PASS.

| Row (limit) | Bench | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| core track bandwidth (at least 500 MHz) | core_bw | 1485 | 1050 | 900 | 1864 |

`signoff run signoff/snotrack.toml` ended with SIGNOFF PASS: all 39 of its spec items passed, and `signoff/pending` lists no open item. All four planted faults were caught: S4 on phi2 and the Cb bottom plate on vss by function_typ, the same Cb fault by the model's own row model_sfdr_typ, and the sequencer's valid counter one bit short by logic_bench.

The real-number model `model/snotrack_th.sv` ([doc/model.md](doc/model.md)) is characterised at each corner by three short decks on the same netlist: the track path, the charge frozen at the sampling instant, and the hold stage. Its SFDR at 141.875 MHz is within 1.19, 0.69, 1.29 and 2.32 dB of the transistors at typ, slow, slow_cold and fast. At slow_cold the two agree in SFDR while their spurs differ: the transistors are HD2-limited (-90.9 dBc, HD3 -94.2) and the model HD3-limited (-89.6 dBc, HD2 -93.6). Its 4096-point spectra from 50 to 150 MHz are in [doc/spectra.md](doc/spectra.md), from `make spectra`.

The sequencer passed its self-checking testbench around the model (logic_bench, 0 failures) and its reset test (logic_reset, 0 unknown outputs). The stock OpenROAD flow routed it with 0 violations, 28.897 ns of setup slack at slow and 0.128 ns of hold slack at fast.

The crossings that CI does not run (fast and hot at 1.08 V, passives against transistors, and the input common mode 0.1 V either side of vdd/2) are recorded in [doc/crossings.md](doc/crossings.md), generated by `make crossings`. Every row holds there. The two cases that it first found missed, at slow_cold with the input common mode shifted, are now rows of `signoff/snotrack.toml` (sfdr_input_high and common_mode_input_low).

### Sign-off cost

The CI run took 31 minutes on 8 cores. Summed over every simulation, as the wall time of each single-thread run while eight shared the machine (the sequencer's flow counted twice, for its two threads), it came to 200.9 CPU-minutes, at the 200 CPU-minutes that the sign-off aims at. The run of d8814bb, with the same benches and decks, took 22 minutes and 139.0 CPU-minutes: the user CPU time of the whole `.ci/run` was 172 and 138 minutes, so the machine ran slower in the later run, and most benches' figures grew with it. DRC, LVS and extraction of the core add under a minute. `python3 scripts/signoff_cost.py build/signoff/snotrack build/signoff/sampler` prints a run's column of this table after it.

| Bench | a8fe6d3 | d8814bb |
|---|---|---|
| sfdr (10 runs) | 50.7 | 40.4 |
| model, with model_typ and its fault (6) | 46.3 | 25.5 |
| aperture (10) | 29.6 | 16.2 |
| func, with the two circuit faults (12) | 16.6 | 12.0 |
| startup (4) | 15.5 | 10.7 |
| vstress (2) | 8.9 | 6.4 |
| settle (4) | 4.7 | 5.0 |
| track_bw, feedthrough, loop, noise, power, powerdown (16) | 17.8 | 16.3 |
| core_bw (4) | 3.0 | 3.1 |
| seq_flow, seq_bench with its fault, seq_reset (4) | 7.6 | 3.5 |

The model bench runs the transistor SFDR deck at each corner itself, beside the sfdr bench, because its benches share no results; that deck took 14 of its CPU-minutes in the run of d8814bb.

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
| `make datasheet RUN=build/signoff` | the datasheet and its plots from the last whole sign-off run |
| `make crossings` | each block's shortest bench and sfdr at the crossings, written to `doc/crossings.md` |
| `make model CORNER=slow` | the model bench at one corner: characterisation, model and transistor SFDR |
| `make spectra` | the model's spectra at 11 tones and every corner, written to `doc/spectra.md` |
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

The two halves mirror each other about the vertical centre line. The sampling capacitors sit in the middle, and their top plates (xp, xn) come out on TopMetal1 at the centre line. The bootstrap capacitors sit outside them. Below the capacitors, the transistors of each side lie in one row inside a ptap guard ring, with the feedthrough replica nearest the centre line, then S1, then the rest of the bootstrap circuit. Sources and drains rise on Metal2 to one Metal3 track per net above the row, and gates fall to tracks below it. Each input track crosses the centre line to the replica of the other side, and a vss track separates the input tracks from the a tracks. The rhigh start resistors lie along the bottom edge, each as three series segments of the PCell.

Every device size is in the table at the top of the script, next to its schematic name. When you change a size in `circuits/snotrack_sampler.spice` or `circuits/snotrack_bootstrap.spice`, change the same entry there, then run `signoff run signoff/sampler.toml`, because LVS compares every size.

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal3 | outer end of each input track |
| ap, an | Metal3 | a track under each sampling capacitor |
| xp, xn | TopMetal1 | sampling-capacitor top plates at the centre line |
| phi1, phi1b, vdd, vss | Metal3 | right end of the shared tracks |

The core bench core_bw drives the core through 50 ohm per side, runs `snotrack_clkgen` through one hold phase and then holds it in track, and loads the core with S2, S3 and S4, the OTA input pair with its bias, and the outputs at vdd/2. The wire loads in `circuits/snotrack.spice` cover only the routing between the core and the other blocks.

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

The first rising clk edge that sees enable high sets the register enable_seen, and en rises on the next edge. valid rises VALID_CYCLES edges after en. Its value of 12 (600 ns) covers the worst ready time of the startup bench, 447 ns in the last sign-off run and 497 ns at slow in an earlier one, and it may be raised to 16 at most. While valid is high, frame is high in every 32nd cycle, the length of a coherent record, so the converter reads the last sample of each record with frame high.

enable and rst_n together clear every register asynchronously, and the outputs are gated with the same clear. en and valid therefore fall within a gate delay of enable, also with the clock stopped, and every start counts the full VALID_CYCLES again. Only enable_seen can go metastable when the clear is released near a clock edge, because every other register then holds 0 with 0 at its input, so en is a synchronised copy of enable.

| Command | What it runs | Figures |
|---|---|---|
| `make seq-bench` | the self-checking testbench around the model; `MODEL=FILE` takes another model file | failures |
| `make seq-reset` | the reset test in Icarus | unknown_outputs |
| `make seq-flow` | the stock OpenROAD-flow-scripts flow for ihp-sg13g2, written to `build/flow/` | route_violations, setup_slack_ns, hold_slack_ns |

The testbench drives a 1.875 MHz full-scale tone (three periods in a 32-sample record) and reads the held output 22 ns after every falling clock edge while valid is high. Each reading must lie within 2 %FS of the differential input at the falling edge, with its common mode within 0.1 V of 0.6 V. The testbench also checks the en and valid delays, the position and period of frame, and the fall of en and valid within 1 ns of enable with the clock running, stopped low and stopped high, each followed by a full restart. The reset test reads every output each nanosecond from time zero, with rst_n low from the start and asserted again with enable low and high and with the clock running and stopped.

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
| `scripts/` | the crossings run, the sign-off cost summary, the model bench and spectra, and the datasheet and its plots |
| `rtl/` | the sequencer in SystemVerilog |
| `flow/` | the OpenROAD flow settings, constraints and script for the sequencer |
| `tests/` | tests of the measurements and the model, the sequencer's testbenches in `tests/seq/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its plots, design notes, the design review, the crossings record, the model guide and its spectra, and the layout picture |
