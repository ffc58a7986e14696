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

At the falling clk edge plus aperture_s, each side freezes its track value plus the charge of the sampling instant, a2 u² + a3 u³ + u'(d1 u + d2 u²), with u its input level less input_cm and u' its slope over the last input step. The level terms are a charge error, and d1 u + d2 u² is how far the sampling instant moves with the level. The four terms of each side are fitted at one to three tones (sampling_tones of them, sampling_tone_1 to sampling_tone_3, for the spectra 61.875, 101.875 and 141.875 MHz), and the model interpolates them linearly in the input frequency. It measures that frequency from the rising zero crossings of inp - inn, smoothed over about eight periods. Below the lowest tone it takes the terms of the lowest, above the highest those of the highest, and before it has seen two crossings those of the highest. The differential value is frozen, with a Gaussian term of noise_sampled_v rms. The hold stage then starts after hold_delay_s. Its target is the held level h = v L/(1 + L), where L is loop_gain, passed through the static transfer offset_v + h + hold_k2 h² + ... + hold_k5 h⁵, with a Gaussian term of noise_hold_v rms. The output settles from 0 V differential (S4 shorts the outputs in track) at slew_v_per_s and then with the single pole hold_tau_s. It is updated every 500 ps, with feedthrough (inp - inn) added. While clk is high the outputs sit at vocm.

Note that the frequency interpolation suits a single tone or a narrow band around one, as the photoreceiver delivers. For an input with several strong tones the zero crossings give no single frequency.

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
| sampling_tones | | number of fitted tones, 1 to 3 | sampling deck runs |
| sampling_tone_1 to sampling_tone_3 | Hz | tones at which the sampling terms are fitted, in rising order | the tone of the comparison, or 61.875, 101.875 and 141.875 MHz |
| sampling_p_a2_K, sampling_p_a3_K, sampling_n_a2_K, sampling_n_a3_K | 1/V, 1/V² | charge frozen at the sampling instant against the level, at tone K | sampling deck |
| sampling_p_d1_K, sampling_p_d2_K, sampling_n_d1_K, sampling_n_d2_K | s/V, s/V² | move of the sampling instant with the level, at tone K | sampling deck |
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

The three decks are plain ngspice decks in `benches/` (model_track.sp, model_sample.sp and model_hold.sp). `scripts/model_bench.py` composes each as signoff composes a bench, with the corner's models and netlist first and the corner's supply and its own parameters after the deck, writes it into the run folder, runs the three one after the other on one thread, and fits the parameters with `measure/model_fit.py`. You can read and run each deck alone in the same way. The track and sampling decks carry the wire loads of `circuits/snotrack.spice` on their nets, and the script stops if one differs from the top netlist.

| Deck | Circuit | What it measures |
|---|---|---|
| model_track.sp | clock generator, drawn sampler core, S2 to S4, vcmi at vdd/5 and the outputs at vdd/2, with the wire loads of the top netlist | one clock cycle, then a 0.8 Vpp tone at 141.875 MHz through one track phase. The delay of each side against its own input level is fitted over the last period before the falling edge, where S1 is fully on at every corner. The clock edges give the aperture delay and the start of hold. |
| model_sample.sp | as the track deck, with clk high first; in hold a transconductor into each output, gated by phi2, holds its x node at vcmi as the amplifier does | one tone, 4 warm-up cycles and 24 falling edges. The script runs it once for each fitted tone: the tone of the comparison in the model benches, and 61.875, 101.875 and 141.875 MHz for `make spectra`. At one tone the interpolation gives that tone's terms, so a comparison fitted there alone sees the same model as the three-tone fit, at a third of the cost. Each side's charge is read 10 ns after phi1e falls and fitted, tone by tone, against the model's own track response at the same phase (from the fitted delay) and the level and slope of the input (80 ps step, tolerance 3e-4, as the transistor SFDR bench). |
| model_hold.sp | the whole block with its fixture, clk held low, the x nodes driven through 1 MH inductors and cmc from a servo on the output common mode | a DC sweep of the OTA drive (an open-loop transfer that the script turns into the flip-around transfer with the measured beta), beta, the closed-loop response, the feedthrough, the output capacitance and the output noise in AC, and the output current under full overdrive |

The three tones alias to the same bin of a 32-sample record (1.875 MHz at 20 MS/s). The sampling terms are fitted against the model's own track response rather than the track deck's, so they hold what the transistors freeze beyond what the model's track path gives. At 61.875 MHz one period (16 ns) is longer than the time S1 is on before the sampling edge at slow_cold (about 10 ns), so the track deck cannot give a whole period of that tone there.

The inductors are a short at DC and leave the x nodes to the capacitors in every AC analysis, so the AC analyses see the flip-around loop without the transient that the noise bench needs. The sampled noise uses the relation sqrt(2kT/(beta Cs)), with Cs and beta from the hold deck at the corner's temperature. With the typ figures of Cs and beta at 70 C it gives 138 uVrms, against the 140 uVrms of sampled noise that the noise bench reports there.

With one fitted tone the three decks take 160 to 190 CPU-seconds at a corner, the sampling deck about 120 of them (model bench runs of 2026-12-21 at every corner). The sampling deck allows 400 iterations for its operating point, which slow_cold needs.

## Benches

| Command | What it runs |
|---|---|
| `make model CORNER=slow` | the bench model at one corner: the three decks, the model, and the transistor SFDR deck benches/sfdr.sp, composed as signoff composes a deck; it prints sfdr_error_db, model_sfdr_dbc and transistor_sfdr_dbc. The model and the transistors run at 141.875 MHz, or at SIGNOFF_TONE_MHZ when signoff sets it (the row model_agreement_low sets 61.875 at slow_cold) |
| `signoff sim signoff/snotrack.toml model_typ --corner typ --samples 0` | the decks and the model alone; it prints sfdr_dbc |
| `make spectra` | 4096-point spectra at 11 tones from 50 to 150 MHz at every corner, recorded in [spectra.md](spectra.md) |
| `python3 -m pytest tests/test_model.py tests/test_model_fit.py` | the tests of the model in Icarus and of the fits |

Every bench exits non-zero when a simulation fails or a figure is missing. The model runs without its noise terms for SFDR, because the transistor SFDR bench has none, and model_typ also prints noisy_sfdr_dbc with them.

## Agreement with the transistors

The model bench ran at every corner on 2026-12-21 between 13:05 and 13:32, on revision 5d77fe8 (slow_cold on 177d7d6, whose sampling deck allows more operating-point iterations), with the extracted sampler core and the other blocks on the schematic, and the sampling terms fitted at the tone of each comparison. The rows model_agreement and model_agreement_low allow 3 dB, and model_agreement_low is held at slow_cold alone.

| Corner, tone | Transistor SFDR (dBc) | Transistor HD2, HD3 (dBc) | Model SFDR (dBc) | Model HD2, HD3 (dBc) | Difference (dB) |
|---|---|---|---|---|---|
| typ, 141.875 MHz | 86.84 | -96.1, -86.8 | 86.29 | -93.9, -86.3 | 0.55 |
| slow, 141.875 MHz | 78.29 | -96.2, -78.3 | 80.10 | -98.9, -80.1 | 1.81 |
| slow_cold, 141.875 MHz | 85.85 | -89.8, -85.9 | 83.30 | -89.2, -83.3 | 2.55 |
| fast, 141.875 MHz | 87.60 | -102.4, -87.6 | 88.48 | -103.6, -88.5 | 0.88 |
| typ, 61.875 MHz | 88.61 | -110.7, -88.6 | 90.33 | -105.4, -90.3 | 1.72 |
| slow, 61.875 MHz | 76.58 | -99.5, -76.6 | 78.12 | -96.2, -78.1 | 1.55 |
| slow_cold, 61.875 MHz | 83.30 | -95.6, -83.3 | 85.11 | -96.0, -85.1 | 1.81 |
| fast, 61.875 MHz | 93.89 | -117.6, -93.9 | 97.27 | -118.4, -97.3 | 3.38 |

At fast and 61.875 MHz, a condition that no row holds, the model misses by 3.38 dB, where every spur lies below -93 dBc. The fitted sampling terms at fast move with the sample count (24 samples a tone in place of 12 moved the model's SFDR there by 3.4 dB in an earlier characterisation), so the figures at fast have the least margin. The CI run's figures are in the README.

A model bench run costs the three decks (about 3 CPU-minutes with one fitted tone) and the transistor SFDR deck (3.6 to 4.2 CPU-minutes). model_typ runs the decks alone. The model itself takes under a second for 32 samples.

With the planted fault cb_bottom_to_vss (the Cb bottom plate on vss in the schematic and the drawn core), model_typ read 32.8 dBc in the clean-clone CI run of d8814bb, so the row model_sfdr_typ catches it.
