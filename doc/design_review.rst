Design review
=============

The plan was reviewed before design work, and the plan was fixed where a case failed. A
second reading of the plan added cases 13 to 15. Each row below names the test or run that
covers the case in this repository, or says that it is still open and where it will be
covered. Benches are in ``benches/`` and rows in ``signoff/snotrack.toml`` and its locked
limits.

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
       (row startup). The sequencer's valid delay is not built yet and is listed in
       signoff/pending.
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
     - The SFDR bench uses a 10 ps step limit, where halving it moves the SFDR by 0.1 dB.
       A run takes about 6.7 minutes on one thread, over the 5-minute aim, and the whole
       sign-off 21 minutes on 8 cores.
     - ``make step-check`` runs sfdr at typical with 10 ps and 5 ps. The run times and the
       SFDR differences are recorded in the design notes, under Benches. The missed aim is
       listed in signoff/pending (sfdr_run_time).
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
     - Still open: the core is not drawn yet (signoff/pending, drawn_core).
   * - 10
     - en cannot fall without a clock edge, so a stopped clock leaves the bias on.
     - minor
     - valid and en drop at once when enable falls.
     - Still open: the sequencer is not built yet (signoff/pending, sequencer).
   * - 11
     - The input common-mode tolerance of 0.1 V is never simulated.
     - minor
     - The crossings run covers vdd/2 ± 0.1 V at slow_cold and fast.
     - ``vstress`` runs at vdd/2 + 0.1 V. The crossings run is still open
       (signoff/pending, crossings).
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
     - Row startup. The valid counter and its check against ready_ns are not built yet
       (signoff/pending, sequencer).
   * - 15
     - Common-mode stability is shown only with 2 pF to ground per output, while the
       converter's 1 pF may sit across the outputs with no grounded load.
     - serious
     - ``loop`` also runs the common-mode loop with one 1 pF cap_cmim across the outputs and
       no grounded load, and prints the lower margin.
     - Row stability_cm.
   * - 17
     - The aperture-delay sigma between two instances was 1.43 ps over 10 mismatch samples
       against the 1 ps stretch row, with a second matched channel to follow.
     - serious
     - The clk input pull-up is 20/0.18 um, the phi1e pull-down 16 um wide and the series
       phi1e pull-up 0.26 um long. S1 and S2 are unchanged.
     - Stretch row aperture (0.87 ps). The bench starts in hold with one warm-up cycle and a
       40 ps step, and reads the same skew as before within 0.013 ps on four seeds.
