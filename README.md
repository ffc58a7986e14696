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

Every figure below comes from the schematic (transistors, kit passives and estimated wire loads, no layout yet), simulated by the bench named with `signoff sim signoff/snotrack.toml BENCH --corner CORNER`. The limits are those of the specification. Rows that are not met yet are listed in `signoff/pending` with their reason.

RESULTS_TABLE

## Getting started

The project needs ngspice 45 with OSDI, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine. Each first installs the Python packages of `requirements.txt`.

| Command | What it runs |
|---|---|
| `make sfdr` | the main job: the SFDR bench at the typical corner (about 5 minutes on one thread) |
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

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, and the top `snotrack.spice` with its wire loads |
| `benches/` | the ngspice testbenches that the sign-off runs |
| `measure/` | the FFT (`spectrum.py`) and the device-stress reader (`stress.py`) |
| `tests/` | tests of the measurements, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |
