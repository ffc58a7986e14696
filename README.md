# snotrack

snotrack is a differential bootstrapped track-and-hold in IHP SG13G2 (sg13_lv devices, 1.2 V). It subsamples the 50 to 150 MHz output of a frequency-domain NIRS photoreceiver at 20 MS/s, so a 141.875 MHz modulation lands at 1.875 MHz. It takes the place of a Gilbert-cell mixer, whose dynamic range of about 41 dB would waste most of what the transimpedance stage delivers. Each input is sampled by a bootstrapped NMOS switch onto the bottom plate of a 0.6 pF MIM capacitor, and a flip-around stage on a folded-cascode OTA with switched-capacitor common-mode feedback holds the sample for the converter.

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

## Results

All figures in this table come from one `signoff run signoff/snotrack.toml` made before the sampler core was drawn, on the schematic (transistors, kit passives and estimated wire loads). Every bench now simulates the extracted core instead, and the figures of the drawn core are given under Drawn core. The bench that makes each figure is named, and `make sim BENCH=... CORNER=...` runs it alone. Noise is an estimate from .noise at 70 C, because ngspice has no periodic noise analysis.

| Row (limit) | Bench | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| held-sample error (at most 1 %FS) | func | 0.45 | 0.57 | 0.42 | 0.40 |
| SFDR at 141.875 MHz (at least 58 dBc, stretch 64) | sfdr | 86.2 | 65.8 | 78.4 | 95.4 |
| SFDR over 5 mismatch samples (at least 58 dBc) | sfdr | 85.8 to 87.1 | | | |
| track bandwidth (at least 500 MHz) | track_bw | 1563 | 1118 | 1173 | 1985 |
| hold settling to 0.1% (at most 22 ns) | settle | 10.9 | 13.8 | 12.7 | 8.9 |
| hold feedthrough at 140 MHz (at most -55 dB) | feedthrough | -103.5 | -107.3 | -104.6 | -103.6 |
| device stress (at most 1.42 V, fast) | vstress | | | | 1.377 |
| input-referred noise at 70 C (at most 200 uVrms) | noise | 174.2 | 171.3 | | |
| supply power (at most 3.5 mW, typ) | power | 1.31 | | | |
| differential phase margin (at least 60 deg) | loop | 85.9 | 85.2 | 83.5 | 85.8 |
| common-mode phase margin, worse load (at least 45 deg) | loop | 91.0 | 91.4 | 90.7 | 90.8 |
| start-up, worse of power-up and enable (at most 1000 ns) | startup | 397 | 497 | 447 | 347 |
| output common mode at the first sample, worst bench (at most 10 mV) | all | 0.7 | 4.0 | 3.1 | 2.0 |
| the same over 15 mismatch samples (at most 10 mV) | sfdr, aperture | 10.3 (missed, aperture sample 7) | | | |
| aperture-delay sigma, 10 samples (stretch, at most 1 ps) | aperture | 0.87 | | | |
| power-down: ibias node, supply current | powerdown | | | | 5.6 mV, 22.0 uA |

The SFDR is limited by the third harmonic at every corner (-65.8 dBc at slow). The noise splits into 140 uVrms sampled on the x nodes and 104 uVrms from the hold stage at typ (β = 0.83). The model and the sequencer are not built yet, so their rows stand in `signoff/pending`, and the last run ended with SIGNOFF OPEN. The whole sign-off took 18 minutes on 8 cores, and one SFDR run takes about 6.7 minutes on one thread at typ.

The table predates the hold-stage headroom and faster bias start described in the design notes (Hold stage and bias), and its rows will be refreshed by the next whole sign-off run.

The sfdr bench prints sampled_hd3_dbc beside hd3_dbc. It is the HD3 of the charge frozen on the x nodes, read as v(a) − v(x)/β just after phi1e falls. When the held output is much worse than the sampled charge, the hold stage makes the distortion, and when the two agree, the track path does. The vstress bench raises en at four phases of one clock period (255, 270, 282 and 294 ns, both halves of the clock) and reports the worst device over the four runs. The row stress_hot holds the same 1.42 V limit at fast and 70 C.

## Getting started

The project needs ngspice 45 with OSDI, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine. Each first installs the Python packages of `requirements.txt`.

| Command | What it runs |
|---|---|
| `make sfdr` | the main job: the SFDR bench at the typical corner (about 7 minutes on one thread) |
| `make test` | the tests: the measurement tests, then `signoff run` on every configuration in `signoff/`, and the pending list (the whole of CI) |

`make sim BENCH=settle CORNER=slow` runs one bench at one corner, and `make step-check` runs the SFDR bench with the step limit at 10 ps and at 5 ps.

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

The sampler core (`snotrack_sampler`: both bootstrapped switches, their bootstrap capacitors, both sampling capacitors and the feedthrough replicas) is drawn from the PDK's PCells by `layout/snotrack_sampler.py`. `make layout` writes `build/layout/snotrack_sampler.gds`, which is never committed, and `make layout-png` redraws the picture below.

![Layout of the sampler core](doc/layout.png)

The two halves mirror each other about the vertical centre line, with the p side on the left. The sampling capacitors sit in the middle, and their top plates (xp, xn) come out on TopMetal1 at the centre line. The bootstrap capacitors sit outside them. Below the capacitors, the transistors of each side lie in one row inside a ptap guard ring, with the feedthrough replica nearest the centre line, then S1, then the rest of the bootstrap circuit. Sources and drains rise on Metal2 to one Metal3 track per net above the row, and gates fall to tracks below it. Each input track crosses the centre line to the replica of the other side, and a vss track separates the input tracks from the a tracks. The rhigh start resistors lie along the bottom edge.

Every device size is in the table at the top of the script, next to its schematic name, and the placement follows the PCell outlines. When you change a size in `circuits/snotrack_sampler.spice` or `circuits/snotrack_bootstrap.spice`, change the same entry there, then run `signoff run signoff/sampler.toml`, because LVS compares every size.

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal3 | outer end of each input track |
| ap, an | Metal3 | a track under each sampling capacitor |
| xp, xn | TopMetal1 | sampling-capacitor top plates at the centre line |
| phi1, phi1b, vdd, vss | Metal3 | right end of the shared tracks |

`signoff/sampler.toml` runs DRC, LVS and extraction on the core and holds it to the specification's track bandwidth alone (core_bw). That bench drives the core through 50 ohm per side, runs `snotrack_clkgen` through one hold phase and then holds it in track, and loads the core with S2, S3 and S4, the OTA input pair with its bias, and the outputs at vdd/2. The planted fault `cs_small` draws the p-side sampling capacitor 20% small, and LVS must catch it.

The last `signoff run signoff/sampler.toml` ended with SIGNOFF PASS. All figures below are from the extracted core.

| Check | Result |
|---|---|
| DRC, the PDK's KLayout deck (density not run) | no errors |
| LVS against both circuit files | match |
| size | 115.3 by 54.4 um (6266 um²) |
| wiring capacitance | 283 fF |
| planted fault cs_small | caught by LVS (xcsp 320 um² against 400 um²) |

| Row (limit) | Bench | typ | slow | slow_cold | fast |
|---|---|---|---|---|---|
| core track bandwidth (at least 500 MHz) | core_bw | 1478 | 1062 | 1098 | 1855 |
| track bandwidth of the whole circuit (at least 500 MHz) | track_bw | | 1060 | | |
| hold feedthrough at 140 MHz (at most -55 dB) | feedthrough | | | | -92.8 |
| input-referred noise at 70 C (at most 200 uVrms) | noise | 174.5 | | | |
| device stress (at most 1.42 V, fast) | vstress | | | | 1.380 |

On the schematic core_bw gives 1105 MHz at slow, so the drawn wiring costs about 4% of the bandwidth. core_bw takes about 50 s on one thread at each corner, and the whole sampler sign-off takes about 3.4 CPU-minutes. Its step limit is 8 ps, and 4 ps moves the bandwidth at typ by 0.2%.

The table below gives the capacitance of each port net inside the core, couplings to every other net included. The estimated wire loads on inp, inn, ap, an, phi1 and phi1b in `circuits/snotrack.spice` were set before the core was drawn and count part of this wiring a second time.

| Net | fF | Net | fF |
|---|---|---|---|
| inp | 19.6 | inn | 20.9 |
| ap | 19.5 | an | 19.5 |
| xp | 4.7 | xn | 4.7 |
| phi1 | 26.1 | phi1b | 26.3 |
| vdd | 56.3 | vss | 149.9 |

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, and the top `snotrack.spice` with its wire loads |
| `benches/` | the ngspice testbenches that the sign-off runs |
| `measure/` | the FFT (`spectrum.py`) and the device-stress reader (`stress.py`) |
| `tests/` | tests of the measurements, and the planted faults in `tests/faults/` |
| `layout/` | the KLayout script that draws the sampler core, and the one that pictures it |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes and the design review |
