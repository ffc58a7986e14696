Design review
=============

The plan was reviewed before design work, and the plan was fixed where a case failed. A
second reading of the plan added cases 13 to 15, a reading of the first cut added cases 16
to 22, case 23 came with the drawn core, and cases 24 to 26 with the sequencer and the
model. A reading of the signed-off design added cases 27 to 31, its clean-clone sign-off
runs cases 40 and 41, the review of the second channel's plan cases 32 to 39, a property
test of the sequencer case 42, and a run of the detector's first offset store case 43.
Each row below names the test or run that covers the case in this repository, or says
that it is still open and where it will be covered. Benches are in ``benches/`` and rows
in ``signoff/snotrack.toml`` and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Phases parked in track after en leave the CMFB unrefreshed and Cb uncharged, so the
       output common mode is 60 to 150 mV off when valid rises.
     - serious
     - Phases run whenever en is high and park in hold when en is low. The CMFB refresh
       capacitor is twice the sense capacitor.
     - ``startup`` ramps the supply from 0 V with en rising with it and prints ready_ns
       (row startup). The sequencer raises valid 600 ns after en (case 24).
   * - 2
     - Floating nodes (cmc, x, the S1 gate) have no DC level, so .noise and .ac describe
       another circuit, and transients start with a wrong CMFB charge.
     - serious
     - ``noise`` and ``loop`` settle a transient in the analysed state, then hold x and the
       S1 gates at the settled levels through noiseless references (1 Mohm on x, 10 Mohm
       on the gates, because switch leakage overwhelms 1 Tohm) and the output common mode
       through a DC-only servo. Transients start from ``.ic`` on cmc and the outputs.
     - Rows noise_operating_point_cm, noise_operating_point_vgs and loop_operating_point_cm
       fail a wrong operating point. Every transient bench that reads held samples (func,
       sfdr, settle, feedthrough, power, aperture) prints cm_error_mv before its first
       measured sample, held by the common_mode_* rows, over the mismatch samples too.
   * - 3
     - At fast and 1.32 V node a holds the last output while the input has moved 0.4 V, so
       a gate that jumps to k(vdd + vin) overstresses S1.
     - serious
     - The gate rise is paced by a resistor-limited start path (0.44 ns at fast).
     - ``vstress`` at fast drives alternating -FS and +FS samples with the input common mode
       at vdd/2 + 0.1 V (row stress).
   * - 4
     - Swapping phi1e and phi1 at S2 changes the held levels by under 0.1% of full scale, so
       function_typ cannot catch it.
     - serious
     - The planted circuit faults are S4 on phi2 and the Cb bottom plate on vss.
     - ``[[fault]]`` entries s4_on_phi2 and cb_bottom_to_vss on spec:function_typ.
   * - 5
     - The charge frozen on x has variance kT(Cs + Cx), which integrating the voltage
       across Cs hides.
     - serious
     - ``noise`` integrates (1/β)·v(x) − v(a) in track, with β measured in hold. Cs is
       0.6 pF.
     - Row noise, with sampled_uv and hold_uv printed.
   * - 6
     - Sign-off runs over its time if an SFDR run takes 10 minutes.
     - serious
     - The SFDR bench runs a truncation-error tolerance of trtol=1 with an 80 ps step limit
       and reltol=3e-4. Halving the limit to 40 ps moved the SFDR by 0.12 dB at typ and
       0.22 dB at slow_cold on the extracted core (88.43 against 88.55 dBc, 90.97 against
       91.19 dBc), and reltol=1e-4 with 40 ps moved it by at most 0.3 dB at typ, slow and
       slow_cold.
     - ``make step-check`` runs sfdr at typical with 80 ps and 40 ps. The run times and the
       SFDR differences are recorded in the design notes, under Benches, and the sign-off
       cost in the README.
   * - 7
     - Track distortion at slow_cold with k = 0.9 and 250 ohm leaves SFDR near 61 to 65
       dBc.
     - serious
     - k is 0.95 or more and S1 is 114 ohm at slow_cold.
     - ``sfdr`` at slow_cold prints hd3_dbc (row sfdr).
   * - 8
     - With the ibias diode off in power-down, the ideal 20 uA source drives the node
       towards 1.9 V.
     - serious
     - en low pulls the ibias node to vss.
     - ``powerdown`` at fast prints ibias_v and supply_ua (rows powerdown_ibias and
       powerdown_current).
   * - 9
     - Kind models runs no DRC, LVS or extraction, so the drawn core is never judged.
     - serious
     - A configuration of kind analog for the drawn sampler.
     - ``signoff run signoff/sampler.toml``: DRC, LVS, extraction and the core_bandwidth
       row, and the planted fault cs_small caught by LVS.
   * - 10
     - en cannot fall without a clock edge, so a stopped clock leaves the bias on.
     - minor
     - valid and en drop at once when enable falls.
     - Case 25.
   * - 11
     - The input common-mode tolerance of 0.1 V is never simulated.
     - minor
     - The crossings run covers vdd/2 ± 0.1 V at slow_cold and fast.
     - ``vstress`` runs at vdd/2 + 0.1 V. ``make crossings`` ran func, track_bw and sfdr at
       both shifts (doc/crossings.md). The first run found the output common mode 10.4 mV
       off at slow_cold and vdd/2 - 0.1 V, mended by a larger share of cmc-steered fold
       current, and no sfdr operating point at vdd/2 + 0.1 V, mended by ramping the shift in
       after the operating point. Rows common_mode_input_low (func) and sfdr_input_high
       (sfdr) keep both cases at slow_cold.
   * - 12
     - The settling budget used 0.6 ns to phi2 against 0.8 ns in the phase table.
     - minor
     - Budget corrected to about 15 ns at slow.
     - Row settling at slow.
   * - 13
     - After a long disable at 1.32 V the bootstrap capacitors are unpumped, and an enable
       with clk high could overstress the cross-coupled pump of an Abo and Gray clock
       booster. No bench enabled at full supply.
     - serious
     - The bootstrap has no clock booster: the top-plate PMOS takes its gate from the
       switch gate. The enable step also exposed a CMFB overstress (the disabled divider
       floated vocm to vdd), fixed by switching the divider at its top.
     - ``vstress`` ramps the supply with en low and raises en at full supply with clk high,
       with no preset levels (row stress).
   * - 14
     - valid is timed from a power-up start, but after a long disable at full supply the
       outputs leak towards vdd and the CMFB needs more cycles.
     - serious
     - ``startup`` runs both starts and reports the worse.
     - Row startup, and case 24 for the valid counter.
   * - 15
     - Common-mode stability is shown only with 2 pF to ground per output, while the
       converter's 1 pF may sit across the outputs with no grounded load.
     - serious
     - ``loop`` also runs the common-mode loop with one 1 pF cap_cmim across the outputs and
       no grounded load, and prints the lower margin.
     - Row stability_cm.
   * - 16
     - SFDR is 65.8 dBc at slow and falls under the 64 dBc stretch row at the fast-hot-low
       crossing. It is third-harmonic limited and flat with input frequency.
     - serious
     - The charge frozen on the x nodes showed that the hold stage makes the HD3. The OTA
       output cascodes now keep their headroom over the 0.34 to 0.74 V swing at 1.08 V and
       70 C (lower fold nodes, higher vbpc, wider NMOS cascodes).
     - ``sfdr`` prints sampled_hd3_dbc beside hd3_dbc at every corner. The crossings run
       covers fast_hot_low, slow with bcs passives and fast with wcs passives.
   * - 17
     - Aperture-delay sigma between two instances is 1.43 ps over 10 samples against the
       1 ps stretch row, and a second matched channel will follow.
     - serious
     - The clk input pull-up is 20/0.18 um, the phi1e pull-down 16 um wide and the series
       phi1e pull-up 0.26 um long, because at 0.13 um the gate-length spread of one PMOS gave
       0.7 ps of clkb spread alone. A 0.26 um pull-up lifted clkb to 1.42 V at fast. S1 and
       S2 are unchanged.
     - Stretch row aperture over 10 fixed-seed mismatch samples at typ. The bench starts in
       hold with one warm-up cycle and an 80 ps step, and reads the same skew as a 20 ps
       step within 0.015 ps on the seeds tried.
   * - 18
     - The drawn core adds capacitance on x, which lowers β and raises the sampled noise,
       and the noise had 13% margin on the schematic.
     - minor
     - The x tracks of the drawn core are short TopMetal1 plates at the centre line (4.7 fF
       per side), so β stays near 0.83.
     - Row noise runs on the extracted core at typ and slow, 70 C: 174.3 and 171.4 uVrms in
       the last sign-off run, 13% under the limit.
   * - 19
     - The loop bench's operating point came from ngspice's transient fallback, and only its
       output common mode was checked.
     - minor
     - The DC-only servo on cmc is tried at gains of 10, 30, 100 and 3 until the operating
       point converges with the output common mode within 1 mV. The analysis runs on a
       true DC solution at every corner (gain 10, and 30 at slow_cold).
     - Rows loop_operating_point_cm, loop_operating_point_x and loop_operating_point_gate
       hold the output common mode, the x nodes and the S1 gates of the operating point
       against the settled transient.
   * - 20
     - The whole sign-off took 234 CPU-minutes, nine sfdr runs of 12.5 minutes among them,
       and a machine with two cores would pass CI's time.
     - serious
     - sfdr runs with trtol=1, reltol=3e-4 and an 80 ps step limit, track_bw after one hold
       phase with an 8 ps limit, aperture with one warm-up cycle and an 80 ps limit, and the
       start-up record ends one sample past the 1000 ns limit. startup runs at a 200 ps
       limit, vstress, settle and feedthrough at 50 ps, each against a finer limit on record
       in the design notes.
     - The README states the CPU-minutes of the last two sign-off runs by bench, with the
       model bench and the sequencer's flow: 200.9 and 139.0 in all for the same benches,
       as the machine ran slower in the later run, against the 200 aimed at.
   * - 21
     - With en in the low half of the clock the first hold starts 30 to 45 ns after en,
       before the bias lines settle, and x dips below ground (1.49 to 1.68 V at fast).
     - serious
     - Bias branches at four times the bench current, so the lines settle within about
       35 ns of en.
     - ``vstress`` raises en at 255, 270, 282 and 294 ns, one clock period in both halves,
       and ``measure/stress.py`` keeps the worst of the four runs (row stress).
   * - 22
     - At fast and 70 C the bootstrap's top-plate PMOS and follow device reach 1.413 V,
       because pgate sits about 150 mV below the bottom plate when hot.
     - serious
     - The start resistor of the bootstrap is three times longer, so less current flows
       through the follow device in track.
     - Row stress_hot runs ``vstress`` at fast and 70 C.
   * - 23
     - A drawn core whose two sides differ adds HD2 and feedthrough that no schematic run
       shows.
     - serious
     - The halves mirror each other about the centre line, with equal wiring from each S1
       to its Cs and from each replica to the opposite input. A vss track separates the a
       tracks from the input tracks, after the first layout read -78.5 dB of feedthrough.
       The couplings from a to the inputs match within 0.01 fF, and the input tracks differ
       by 1.3 fF.
     - Rows sfdr (hd2_dbc printed) and feedthrough on the extracted core at every corner,
       sfdr_mismatch over 5 samples.
   * - 24
     - valid must rise after the slower of the two starts (power-up, and enable after a
       long disable), which read 497 ns at slow in an earlier design and 397 ns at slow and
       slow_cold in the CI run that the README cites.
     - serious
     - valid rises 12 clock cycles (600 ns) after en, 103 ns past the slowest start seen.
       The sequencer refuses a count above 16 cycles.
     - Row startup holds ready_ns at every corner. Row logic_bench runs the sequencer's
       testbench, which checks the valid delay against the count and against the 497 ns.
   * - 25
     - With the clock stopped, en could not fall, so the bias would stay on.
     - minor
     - enable low clears every register of the sequencer asynchronously and gates en,
       valid and frame, so they fall with no clock edge.
     - Row logic_bench: the testbench drops enable with the clock running, stopped low and
       stopped high, and checks that en and valid fall within 1 ns. Row logic_reset reads
       every output during and after reset.
   * - 26
     - The real-number model must agree with the transistors at every corner, while the
       SFDR at slow comes from the static transfer of the hold stage and at the other
       corners from the track path.
     - serious
     - The model takes the switch resistance, the track pole, the charge frozen at the
       sampling instant and the hold stage's static transfer from short decks on the same
       netlist at the same corner. The hold deck's DC sweep gets the Newton iterations that
       keep every point off ngspice's transient fallback, and its fit refuses a sweep whose
       output does not rise with the drive.
     - Row model_agreement at every corner: 1.19, 0.69, 1.29 and 2.32 dB at typ, slow,
       slow_cold and fast in the last sign-off run. Row model_sfdr_typ catches the planted
       Cb fault.
   * - 27
     - With a gain error of -0.81% and an offset sigma of 2.5 mV at typ, about 6% of parts
       miss 1 %FS of held-sample error, and five samples say little about it.
     - serious
     - The OTA input pair is 96 um wide, which lowers the offset sigma to 1.39 mV, and a
       capacitor of 0.84% of Cs from each x node to the opposite output cancels the gain
       error of the finite loop gain (-0.19% to +0.12% over the corners).
     - Row function_mismatch holds the held-sample error at three sigma over 20 samples at
       typ; func prints gain_error_pct and offset_mv.
   * - 28
     - The sampling terms of the model are fitted at 141.875 MHz alone, and away from it the
       model misses the transistors by 6 to 9 dB at slow_cold and fast.
     - serious
     - The terms are fitted at 61.875, 101.875 and 141.875 MHz and interpolated in the input
       frequency; a comparison at one tone fits that tone.
     - Row model_agreement_low compares the model with the transistors at 61.875 MHz at
       slow_cold; ``make spectra`` fits the three tones (doc/spectra.md).
   * - 29
     - The datasheet's SFDR range ignores the crossings inside its own conditions (74.1 dBc
       at fast, 1.08 V and 70 C; 71.4 dBc there with the input common mode 0.1 V high), and
       the README cited a start-up that its run did not give.
     - minor
     - The datasheet takes minimum and maximum over the CI run and the crossings run and
       names the condition and run of each. The start-up figures come from the cited run.
     - Rows sfdr_fast_hot_low (at least 58 dBc) and sfdr_fast_hot_low_stretch (64 dBc,
       printed) run sfdr at fast with 1.08 V, 70 C and the input common mode at vdd/2 + 0.1 V.
   * - 30
     - With en at 299 ns, the end of the clock's low half, a CMFB switch PMOS reaches 1.4156 V
       at fast, because the first track starts 0.5 ns after en.
     - serious
     - en reaches the enable latch through an RC hold-off of 20 to 48 ns, so no track starts
       while the bias lines are still rising; en falling still clears the latch at once.
     - ``vstress`` raises en at 255, 270, 282, 294 and 299 ns and keeps the worst device
       (rows stress and stress_hot).
   * - 31
     - S1 turns on about 15 ns into track at slow_cold, and track_bw measures 10 to 30 ns
       into a track phase held open by the clock.
     - serious
     - pgate has its own track in the drawn core, away from the rising gate, and S1 turns on
       in 11.8 ns at slow_cold; the 3 ns aimed at is listed in signoff/pending. track_bw and
       core_bw measure inside the running clock's track phase, from 16 ns after the rising
       edge, with every tone whole in the 8 ns window.
     - Row turn_on holds the turn-on time of S1 (rising clk to 90% of its final gate-source
       voltage) at every corner; rows bandwidth and core_bandwidth.
   * - 32
     - An offset hides a weak channel: with b 30 dB below a, b reaches the comparator at
       6.3 mV peak, and 5 mV of comparator offset leaves it without a crossing.
     - serious
     - The comparator stores its offset while zero is high, and the detector accepts b down
       to -20 dB (20 mV peak at the comparator). The logic raises no_crossing when a channel
       gives no crossing within two expected periods.
     - Row comparator_offset (``zcd``, every corner, at most 1 mV). ``pd_function`` runs b at
       -20 dB (row phase_detector). ``phase_bench`` runs the case b missing, which must raise
       no_crossing and keep phase_valid low (row phase_logic).
   * - 33
     - Averaging wraps near 0 and 360 degrees: rising crossings at 18.1 and falling ones at
       351.9 degrees average to 185.
     - serious
     - The logic unwraps every value to within half a cycle of the first one of the result,
       averages, and wraps once.
     - ``phase_bench`` runs phases of 0, +0.01 and -0.01 (359.99) degrees, the last two at a
       10 kHz IF (row phase_logic).
   * - 34
     - Two lines' taps subtracted as one unit: with F of 33 and 34, b at 180 degrees reads
       185.45 and 174.71 in the two swap states.
     - serious
     - Each timestamp is n - m/F with its own line's F, refined to a fraction of a tap from
       transitions that show in two consecutive words.
     - ``phase_bench`` runs lines of 33.4 and 33.6 taps and of 34.2 and 71.3 taps (row
       phase_logic). ``pd_function`` runs at slow, where the lines read their own F (row
       phase_detector).
   * - 35
     - Two clock generators give a channel skew sigma of 0.51 ps, above the 0.3 ps that the
       phase measurement needs.
     - serious
     - snotrack_dual drives both channels from one clock generator with equal wiring, and
       the xp-xn device of S2 is four separate devices. The skew drift over the corners is
       not built yet (signoff/pending).
     - ``aperture`` runs on snotrack_dual over 10 samples (locked stretch row aperture, and
       stretch row channel_skew at 0.3 ps).
   * - 36
     - The whole chain never runs in CI, and its run time does not add up.
     - serious
     - A chain bench in CI with a step limit proven by a halving run.
     - ``chain`` (row whole_chain); the corners it does not run in CI stand in
       signoff/pending with their figures. The README states the CPU and wall time of the
       cited run.
   * - 37
     - A minimum-width 100 kohm rhigh resistor mismatches by 1.2%, six times the 0.2% tau
       budget, and the swap comes after the filters.
     - minor
     - Each filter resistor is rppd (1.5 %·um against 5 %·um for rhigh), 2 by 770 um. 16
       fixed-seed samples at typ gave a tau sigma of 0.066% between the two sides.
     - Open: ``pd_function`` over mismatch samples is not built yet (signoff/pending,
       phase_detector_mismatch).
   * - 38
     - The comparator input sits at 0.54 V at 1.08 V, where a PMOS pair lacks headroom at
       slow_cold.
     - minor
     - An NMOS input pair in weak inversion, with transmission gates at its inputs.
     - ``zcd`` runs at input common modes of 0.54 and 0.66 V at every corner, slow_cold at
       1.08 V included (rows comparator_delay and comparator_offset).
   * - 39
     - Crosstalk from a strong channel a into a weak channel b of -80 dBc gives 0.057 degrees
       with b 20 dB below a.
     - minor
     - The channels share only the clock generator and the bias block, with their own
       wiring.
     - Row crosstalk holds b's held output at the tone bin at most -90 dBc against a
       full-scale tone on a (``crosstalk`` at typ).
   * - 40
     - CI fails at random on a clean clone: two KLayout runs that share a temporary folder
       lose each other's PCell file.
     - serious
     - Every KLayout run of the Makefile gets a temporary folder of its own under build/.
     - tests/test_layout_concurrency.py runs ``make layout`` in six clean copies at once and
       fails if one fails.
   * - 41
     - The sign-off takes 205 minutes of user CPU time on 8 cores, about 105 minutes on a
       2-core machine, before the second channel adds its benches.
     - serious
     - Step limits proven coarser by halving runs, the model's comparison at one tone fits
       that tone alone, and signoff_cost.py times each run from its start.
     - The README states the CPU and wall time of the cited CI run.
   * - 42
     - With rst_n held low from time zero without an edge and released with enable high
       before the first clk edge, no sequencer register was cleared, and valid stayed
       unknown until enable fell.
     - minor
     - The sequencer's clear is an ``always_comb``, which runs at time zero after the
       registers' process has started, so a held reset clears them.
     - ``seq_reset`` runs a second sequencer through that case and counts its unknown
       outputs (row logic_reset).
   * - 43
     - The first offset store after power-up charges the 1 pF hold capacitors through 500
       kohm and does not finish in two cycles.
     - minor
     - The README limits the stored offset to later stores.
     - Open: phase_detector_mismatch in signoff/pending.
