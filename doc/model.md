# Real-number model

`model/snotrack_th.sv` is a real-number SystemVerilog model of the track-and-hold for system simulation. It compiles in Icarus 13 with `iverilog -g2012`, runs event by event, and takes a 4096-sample record in about 16 s. Its parameters come from three short ngspice decks at each corner, on the extracted sampler core and the schematics of the other blocks, so the model follows the circuit. Without a parameter file it holds typical figures.

## Ports

| Port | Direction | Type | Description |
|---|---|---|---|
| inp, inn | input | real | source voltage of each side behind its 50 ohm, in V |
| outp, outn | output | real | held output, vocm plus and minus half the held value, in V; 0 V while disabled |
| clk | input | logic | high to track; the sample is taken at the falling edge plus the aperture delay |
| en | input | logic | high to run; low powers the block down |

Note that inp and inn are the open-circuit voltages of the 100 ohm differential source, because the model contains the source resistance.

## Operation

While clk is high, each side tracks its input through one pole, tau(u) dv/dt = u - v, where u is the input level less input_cm and tau(u) = (source_ohm + R(u)) sample_farad. The switch resistance R(u) is a polynomial of the input level (switch_p0 to switch_p4 on the p side, switch_n0 to switch_n4 on the n side). Its even terms make the third harmonic, and a difference between the sides makes the second. R(u) lumps all of the track pole beyond the source (S1, the x-side switches and the input node), so it reads about 130 ohm at typ. The model integrates exactly from one input event to the next with the input held at its last value, so the testbench only needs to step the input finely near the sampling instant. Steps of 40 ps or less are needed there, from at least 20 track time constants (3 ns) before the edge.

At the falling clk edge plus aperture_s, each side freezes its track value plus the charge of the sampling instant, a2 u² + a3 u³ + u'(d1 u + d2 u²), with u its input level less input_cm and u' its slope over the last input step (sampling_p_a2 to sampling_p_d2, and the same for n). The level terms are a charge error, and d1 u + d2 u² is how far the sampling instant moves with the level. The differential value is frozen, with a Gaussian term of noise_sampled_v rms. The hold stage then starts after hold_delay_s. Its target is the held level h = v L/(1 + L), where L is loop_gain, passed through the static transfer offset_v + h + hold_k2 h² + ... + hold_k5 h⁵, with a Gaussian term of noise_hold_v rms. The output settles from 0 V differential (S4 shorts the outputs in track) at slew_v_per_s and then with the single pole hold_tau_s. It is updated every 500 ps, with feedthrough (inp - inn) added. While clk is high the outputs sit at vocm.

When en falls, both outputs go to 0 V at once, and the model tracks again from the first rising clk edge after en rises. The noise terms come from $dist_normal with the seed of the parameter file, so a run repeats exactly.

## Parameters

The file named by `+params=FILE` holds one `name value` line per parameter, in SI units. An unknown name or an unreadable line stops the run, and the model prints how many parameters it read.

| Parameter | Unit | Meaning | Characterised by |
|---|---|---|---|
| vocm, input_cm | V | output common mode, and the input level at which R(u) is centred | hold deck, vdd/2 |
| source_ohm | ohm | source resistance of each side | 50 ohm |
| sample_farad | F | sampling capacitor | hold deck, a lone copy of Cs |
| switch_p0 to switch_p4, switch_n0 to switch_n4 | ohm/V^k | switch resistance against the input level | track deck |
| aperture_s | s | falling clk edge to the falling phi1e edge | track deck |
| sampling_p_a2, sampling_p_a3, sampling_n_a2, sampling_n_a3 | 1/V, 1/V² | charge frozen at the sampling instant against the level | sampling deck |
| sampling_p_d1, sampling_p_d2, sampling_n_d1, sampling_n_d2 | s/V, s/V² | move of the sampling instant with the level | sampling deck |
| hold_delay_s | s | sampling instant to the rising phi2 edge | track deck |
| loop_gain | | beta times the DC gain of the OTA | hold deck |
| hold_k2 to hold_k5 | 1/V^(k-1) | static transfer of the hold stage | hold deck |
| offset_v | V | output offset | hold deck |
| feedthrough | | hold-mode feedthrough at 140 MHz | hold deck |
| hold_tau_s | s | closed-loop time constant of the hold stage | hold deck |
| slew_v_per_s | V/s | differential slew rate | hold deck |
| noise_sampled_v | V | sampled noise, referred to the input | hold deck, sqrt(2kT/(beta Cs)) |
| noise_hold_v | V | output noise of the hold stage | hold deck |
| seed | | seed of the noise terms | 1 |

## Characterisation

`scripts/model_bench.py` writes the three decks into the run folder of signoff, runs them one after the other on one thread, and fits the parameters with `measure/model_fit.py`.

| Deck | Circuit | What it measures |
|---|---|---|
| track | clock generator, drawn sampler core, S2 to S4, vcmi at vdd/5 and the outputs at vdd/2, with the wire loads of the top netlist | one clock cycle, then a 0.8 Vpp tone at 141.875 MHz through one track phase. The delay of each side against its own input level is fitted over the last period before the falling edge, where S1 is fully on at every corner. The clock edges give the aperture delay and the start of hold. |
| sampling | as the track deck, with clk high first and the tone from 0 s; in hold a transconductor into each output, gated by phi2, holds its x node at vcmi as the amplifier does | the charge that each side freezes at 16 falling edges after 4 warm-up cycles, read 10 ns after phi1e falls, fitted against the track deck's response at the same phase of the tone and the level and slope of the input (80 ps step, tolerance 3e-4, as the transistor SFDR bench) |
| hold | the whole block with its fixture, clk held low, the x nodes driven through 1 MH inductors and cmc from a servo on the output common mode | a DC sweep of the OTA drive (an open-loop transfer that the script turns into the flip-around transfer with the measured beta), beta, the closed-loop response, the feedthrough, the output capacitance and the output noise in AC, and the output current under full overdrive |

The inductors are a short at DC and leave the x nodes to the capacitors in every AC analysis, so the AC analyses see the flip-around loop without the transient that the noise bench needs. The sampled noise uses the relation sqrt(2kT/(beta Cs)), with Cs and beta from the hold deck at the corner's temperature. With the typ figures of Cs and beta at 70 C it gives 138 uVrms, against the 140 uVrms of sampled noise that the noise bench reports there.

The three decks together take 107 to 124 CPU-seconds at a corner, the sampling deck about 90 of them.

## Benches

| Command | What it runs |
|---|---|
| `make model CORNER=slow` | the bench model at one corner: the three decks, the model, and the transistor SFDR deck benches/sfdr.sp, composed as signoff composes a deck; it prints sfdr_error_db, model_sfdr_dbc and transistor_sfdr_dbc |
| `signoff sim signoff/snotrack.toml model_typ --corner typ --samples 0` | the decks and the model alone; it prints sfdr_dbc |
| `make spectra` | 4096-point spectra at 11 tones from 50 to 150 MHz at every corner, recorded in [spectra.md](spectra.md) |
| `python3 -m pytest tests/test_model.py tests/test_model_fit.py` | the tests of the model in Icarus and of the fits |

Every bench exits non-zero when a simulation fails or a figure is missing. The model runs without its noise terms for SFDR, because the transistor SFDR bench has none, and model_typ also prints noisy_sfdr_dbc with them.

## Agreement with the transistors

The model bench ran at each corner in the clean-clone `.ci/run` of revision d8814bb on 2026-12-21 (extracted sampler core, other blocks on the schematic). The row model_agreement allows 3 dB.

| Corner | Model SFDR (dBc) | Model HD2, HD3 (dBc) | Transistor SFDR (dBc) | Transistor HD2, HD3 (dBc) | Difference (dB) | Decks (CPU-s) | Transistor deck (CPU-s) |
|---|---|---|---|---|---|---|---|
| typ | 87.37 | -97.2, -87.4 | 88.56 | -95.8, -88.6 | 1.19 | 107 | 183 |
| slow | 77.26 | -90.2, -77.3 | 77.95 | -92.6, -77.9 | 0.69 | 110 | 220 |
| slow_cold | 89.57 | -93.6, -89.6 | 90.86 | -90.9, -94.2 | 1.29 | 124 | 227 |
| fast | 86.33 | -105.3, -86.3 | 88.65 | -99.1, -88.6 | 2.32 | 118 | 215 |

At slow_cold the SFDRs agree while the spurs that set them differ: the transistors' held output is HD2-limited, because the charge frozen on x has an HD3 that cancels most of the hold stage's, and the model cancels less of it and is HD3-limited. At fast the model's HD3 is 2.3 dB above the transistors' at nearly the same phase (218 against 225 degrees).

At four corners the bench costs about 22 CPU-minutes, and model_typ about two. The model itself takes under a second for 32 samples.

With the planted fault cb_bottom_to_vss (the Cb bottom plate on vss in the schematic and the drawn core), model_typ reads 32.8 dBc in the same run, so the row model_sfdr_typ catches it.

The sampling deck closed a gap of 6.1 dB at slow_cold, where the model without it read 84.8 dBc against 90.9: there the charge frozen on x cancels most of the hold stage's HD3, and the track delay alone gave no such charge. Its terms are fitted at 141.875 MHz only (design notes, Model).
