Design review
=============

The plan was reviewed against the requirements before any design work. Each
finding below names the case that failed, how serious it is, what was done,
and the test or bench run that covers it. The last rows come from a second
reading of the plan and are named S1 onwards. A later section holds the review
of the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Offset over 20 seeds at typical. The kit gives every npn13G2 instance a 10 percent area spread whatever its Nx, so one instance per switch gives 24 to 33 mV at 3 sigma against 20 mV.
     - serious
     - Each switch is four repeated Nx=1 instances, and the LO at the bases is 0.35 V at typical.
     - offset bench, 20 seeds at typical, with the LO amplitude printed per seed
   * - R2
     - The load drop is PTAT, while a fixed vb_lo would let +6 dBm of LO forward-bias base-collector by 0.35 to 0.44 V at 85 C.
     - serious
     - vb_lo follows the sensed common mode of the collectors, 0.1 V below it (0.03 V since U1), and that offset is PTAT because the level shift's PTAT current flows through the rppd sense resistors. The first cut's replica of 14 load segments failed in transients (T1, T2).
     - conversion bench (vbc_peak_v, lo_delta_db) at every corner, ptat_ref block bench (vb_lo_margin_v)
   * - R3
     - The VCE figure covered only the quads, while a reference bipolar under a PMOS diode or a quad with en low could see about vdd.
     - serious
     - The reference's bipolars are diode-connected with their emitters on vss. The measurement flattens the simulated netlist, counts every npn13G2 and refuses a run where any device's nets were not saved. Rows of the project's own hold the count (81 with the drawn core's 40 dummies) in the conversion and startup benches.
     - conversion bench, running at 0 and +6 dBm, with strong RF and with en low, at every corner (npn_count, vce_peak_v), startup bench (vce_startup)
   * - R4
     - Gain had no stated reference, and the input network could cost over 2 dB.
     - serious
     - Gain is taken from the differential voltage at the rf pins. The coupling capacitors are 4 pF, 16 times the gate. The gain from the source's EMF is printed beside it, and the input capacitance per pin comes from the rf_gm bench.
     - conversion bench (gain_db, gain_source_db), rf_gm block bench (cin_ff), test_gain_of_a_6db_divider
   * - R5
     - The sign of image rejection and phase error was undefined, so swapped Q outputs could pass.
     - serious
     - The Q LO lags the I LO. For RF above the LO the wanted tone is at minus the offset in I + jQ, and the phase error is taken against Q leading I.
     - test_negated_q_reads_as_image, test_rf_below_lo_reads_as_image, function bench
   * - R6
     - Start-up timed from a 1 us ramp mostly measured the ramp and could go negative.
     - serious
     - Ramps of 100 ns and 10 us and an en edge, with the LO and RF idle at 1 ns steps. The delay runs from the end of each ramp or the edge to the last time the supply current is outside 2 percent of its final value, and is 0 if it never is.
     - startup bench at every corner, test_settled_during_the_ramp_gives_zero, test_late_start_is_counted_from_the_reference
   * - R7
     - CPU was undercounted three to four times.
     - serious
     - Start-up runs without the LO, compression uses four levels with 50 ns windows from 20 ns, and each bench's CPU time at typical is measured.
     - CPU table in the README
   * - R8
     - 16 uniform instants undersample the zero-crossing window, so the flicker corner could move by several dB.
     - serious
     - At least 64 instants, doubled until a half-step shift moves the phase average of a bipolar pair's tanh transfer, at the measured LO amplitude and the corner's temperature, by under 0.25 dB (0.5 dB of corner).
     - test_phase_average_matches_closed_form, test_half_step_shift_moves_the_corner_under_half_a_db, test_instant_count_grows_with_the_lo, and make flicker-shift, which runs the estimate with and without the half-step shift and fails unless the corners agree within 0.5 dB. At typical on the schematic it read 0.537 and 0.539 kHz for I (+0.02 dB) and 0.538 kHz both ways for Q.
   * - R9
     - A dead circuit would meet the supply, offset and flicker limits.
     - minor
     - These measurements print nothing unless the supply current, each path's load drop and the LO at both quads show a circuit running in every path. The flicker bench also holds every frozen operating point to the running circuit's supply current and to each path's load drop, within 5 percent.
     - test_dead_mixer_or_path_prints_no_offset, test_dead_mixer_prints_no_supply_current, test_dead_path_prints_nothing, test_frozen_point_with_a_dead_part_fails
   * - R10
     - Polyphase poles at 2.2 and 2.7 GHz did not bracket the band at the RC corners.
     - minor
     - The nulls are at 2.0 and 2.9 GHz. The plan's 1.9 and 3.1 GHz were tried in a hand model first and left 1.7 degrees at typical with this input connection.
     - quadrature bench and lo_ppf block bench at every corner
   * - R11
     - The tanh loss at 85 C was underestimated and the flicker sources were ranked wrongly.
     - minor
     - The budget carries 0.45 dB. Base-current flicker that enters at an LO node is common to both pairs of a quad and cancels, but each switch's own base-current flicker reaches its collector while the switch conducts. At typical that is a third of the output flicker at 100 Hz (33 percent with every sign taken, 34 percent in the first bench), and the loads make the rest.
     - flicker bench's per-device listing (flicker_devices.txt in the run folder)
   * - S1
     - In a frozen-phase .noise run the RF coupling capacitors are open at baseband, so the gate-bias resistors' thermal noise reaches the output through the full G_m R_L. In the running mixer that noise is chopped to the LO and shunted by the source near 2.4 GHz. Read without a fix, the white floor at typical is 80.7 nV/rtHz against 20.2 nV/rtHz with it (flicker bench, typical, schematic), 12.0 dB too high, which would print the corner about 16 times too low.
     - serious
     - The floor's .noise runs bridge each RF coupling capacitor with 1 F, so the gates see the source resistance as at 2.4 GHz, and sum only the white sources of each device. The flicker runs stay unbridged. The bridged runs leave out the divider that the LNA's 150 fF and the pins' capacitance make at 2.44 GHz, which counted the source's noise 2.3 times and read the corner 12 percent low, so the bench scales the source resistors' share of the floor by that divider, measured with AC runs at the LO (0.437 at typical). The bench prints both floors and the scale.
     - flicker bench (floor_i_nv beside floor_unbridged_i_nv, source_noise_scale), test_split_devices_sorts_flicker_from_white, test_source_scale_averages_the_divider

Review of the first circuit
---------------------------

The first circuit (every block as transistors, schematic) was reviewed by
simulation at typical and at the crossings, and the plan for the drawn core
was read once more for faults between the parts. Figures without a named run
are from the review's own probe runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - Power-up and enable transients put 2.37 to 2.62 V collector-emitter across the quads after a 100 ns supply ramp (fast_cold worst), 1.58 V on a 10 us ramp and 1.51 V on the en rising edge, against a steady-state figure of 0.95 V. vb_lo lagged vdd by about 250 ns behind 8 pF of LO coupling, and the startup bench saved only the supply current.
     - serious
     - The bases follow the sensed collector common mode (T2). A hold node, zero on its 1 pF until two mirror units charge it once the loop runs, turns on W/L=100 pull-ups on the LO feed nodes while en is low and through a supply ramp. The startup bench prints vce_peak_v over every npn13G2 for each ramp and en edge.
     - row vce_startup at every corner (startup bench); the planted fault that tied hold's capacitor to vdd was disarmed by the undervoltage detector and replaced (P4)
   * - T2
     - Sequencing alone could not fix T1. With vb_lo set 0.84 V below vdd by a replica, the quads see 0.84 V - I R_L + V_BE, 1.45 to 1.55 V, whenever the collectors carry little current, as they do after every en edge.
     - serious
     - vb_lo is the collectors' common mode, sensed by four 100 kohm resistors from the outputs, less the 0.1 V that the level shift's 4 uA drops across them, copied by the follower (since U1, four 30 kohm resistors and 0.03 V). It follows the collectors in every state.
     - row vce_startup (en edges) and row vce (en low) at every corner
   * - T3
     - The flicker corner was printed without mismatch. Two kit mismatch seeds read 3.39 and 2.88 kHz at typical against 0.48 kHz, and 9.17 and 36.62 kHz at slow_hot against 1.18 kHz. The reference's common-mode 1/f noise, about 18 uV/rtHz on each output at 100 Hz, turns differential in proportion to the offset.
     - serious
     - The reference is quieter: 20 kohm in the source of every mirror PMOS, the core's NMOS pair at 20u/4u, a 1:24 core for 83 mV of delta-VBE, and a tail resistor in place of the MOS sink and its diode. With the LO idle, one output's 1/f noise at 100 Hz fell from 17.8 to 4.16 uV/rtHz at typical and from 20.1 to 4.57 uV/rtHz at slow_hot (.noise of the whole mixer, schematic). The corner is quoted with mismatch.
     - rows flicker_mismatch_i and flicker_mismatch_q (5 seeds at slow_hot, 3 sigma) and their stretch rows, make flicker-seeds (20 seeds at typical and slow_hot, doc/flicker_seeds.rst)
   * - T4
     - CI grew past its 30 minute aim. The landed run took 220 CPU-minutes (flicker 71, compression 43), and the drawn core, the mismatch flicker rows, the strong-signal state and the faults would add 70 to 100 more.
     - serious
     - The flicker bench takes its transfer signs from sign probes, noise sources in its own .noise runs, instead of one .tf per device and instant. Compression runs four levels with 50 ns windows from 20 ns. The drawn core's own bench is a 55 ns deck, and the layout fault is aimed at LVS.
     - the CI run of commit e69587d, 62.5 CPU-minutes and 10 min 47 s on 8 cores, and the CPU table in the README
   * - T5
     - Interleaving the I and Q quads in one centroid would run their LO wires side by side. At 2.44 GHz each 10 fF from an I LO node to a Q LO node moves the I/Q phase by about 1.9 degrees, against 2.1 degrees of margin.
     - serious
     - Each quad is its own common-centroid array, the two sit side by side with a vss shield in Metal1 to Metal4 between them, and Magic extracts no capacitance between any I and any Q net.
     - quadrature bench on the extracted core at every corner
   * - T6
     - The transconductor pair kept only 68 mV above its saturation voltage at fast transistors, 85 C and 2.375 V (93 mV at slow_hot).
     - minor
     - A 120 ohm rppd tail (0.12 V at 1 mA), mirrored by the replica, replaces the MOS sink at 0.28 V. The margin quoted first, 0.43 V at slow_hot, came from the rf_gm block bench's ideal drive; the whole mixer's operating point gave 0.30 V there with the 0.1 V level shift. The conversion bench of the whole mixer now prints the lowest drain-source voltage above the PSP model's saturation voltage of the four pair devices over its 0 dBm window: 0.64 V at typical, 0.66 V slow_cold, 0.37 V slow_hot, 0.87 V fast_cold and 0.58 V fast_hot (signoff sim of the conversion bench at each corner on 2026-12-22, extracted core). The 0.03 V level shift raised the quad emitters, and so the pairs' drains, by about 0.07 V. The pair current runs from about 0.37 mA a side at slow_cold to 0.65 mA at fast_hot, not the 0.5 mA of typical alone.
     - conversion bench (vds_margin_v) at every corner; rf_gm block bench at the crossings (doc/crossings.rst)
   * - T7
     - The supply current follows the reference's mismatch, 2.60 mA in one seed against 2.24 mA.
     - minor
     - The offset bench prints the supply current of each seed.
     - row supply_mismatch (20 seeds at typical, 3 sigma at most 3.2 mA)
   * - T8
     - With +6 dBm LO and -10 dBm RF at fast_hot the base-collector junctions were forward-biased by 0.66 V and the collector-emitter peak was 1.29 V, while vce_peak_v was taken only at -40 dBm RF.
     - serious
     - The conversion bench has a strong-signal state, +6 dBm LO with RF at -8 dBm, the compression bench's largest level, and its peaks count in vce_peak_v. The margin there is small, 1.37 to 1.39 V on the extracted core, because a collector fully steered by the RF rises by nearly the whole load drop above its common mode.
     - row vce at every corner (conversion bench)
   * - M1
     - Measurements passed a broken circuit. Eight of twelve one-line changes to meas/ passed every test: NaN accepted, a worst-of pick turned into a best-of, a mixer with one path dead through the running check, an en edge that did nothing read as 0 ns, a negated held LO in the flicker bench, an unknown noise source counted as white, and a half-step target that compared nothing.
     - serious
     - Each was fixed at its cause. The running check asks for every path's load drop, and the flicker bench holds each frozen point to the running circuit.
     - tests/test_mutants.py, which applies 14 deliberate bugs to copies of the measurements and requires each to fail its tests

Review of the landed design and of the plan for its safe operating area
-----------------------------------------------------------------------

The design that met every row was run in states that no bench covered, with
the core extracted, and its layout was measured from the GDS (U rows). The
plan for the repairs was then read against the specification and those runs
(P rows). The fourth finding of that reading, on faults that a drawn block
disarms, is answered here for the hold-capacitor fault; its coupling-capacitor
half comes with the drawn transconductor.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - +6 dBm LO with strong RF: the peak collector-emitter voltage crossed 1.4 V at about -7.7 dBm of available RF at fast_cold and read 1.71 to 1.81 V at 0 dBm over four corners, while the conversion bench's -8 dBm state kept 11 mV of margin at 2.44 GHz and 9 mV at 2.40 GHz.
     - serious
     - One diode-connected npn13G2 each way across each output pair (in the load cell) and a level shift of 0.03 V instead of 0.1 V (P1). The IP is rated for 0 dBm of RF.
     - overdrive bench at 2.40 and 2.48 GHz, -8, -4 and 0 dBm, every corner, under the project's row vce_overdrive (and npn_count_overdrive); design notes, "Quads above 1.4 V under strong RF"
   * - U2
     - A supply dip to 1.5 V with a 100 ns return read 1.52 to 1.54 V at fast_cold, and one to 1.9 V with a 20 ns return 1.45 V, because only en cleared hold.
     - serious
     - An undervoltage detector in ptat_ref clears hold below about 2.1 V (P2).
     - startup bench: dips to 1.5 V with returns of 100, 150 and 300 ns and to 1.9 V with a 20 ns return, at every corner, under the locked row vce_startup; undervoltage block bench for the trip points
   * - U3
     - The core's vdd rail was 0.6 um of Metal3 carrying about 1.97 mA at typical, 3.3 mA/um against the kit's 2 mA/um.
     - serious
     - Every wire that carries DC is sized for the largest current that any bench draws through it (the overdrive state at fast_hot) within its layer's limit; the vdd rail is 2.25 um of Metal3 for 4.5 mA.
     - the README's table of DC nets, and tests/layout_checks.py, which reads each width from the GDS (make layout-test, in CI)
   * - U4
     - A quad with each switch in one column and a dummy tied to ei_p both passed DRC, LVS and extraction.
     - moderate
     - A layout test reads the GDS and the extracted netlist: equal centroids of the four switches of each quad and of the two resistors of each load, every row and column of a quad holding each switch once, a dummy at every frame position, and every npn13G2 with shorted terminals on vss alone.
     - tests/layout_checks.py and its deliberate layout bugs in tests/layout_bugs (one switch a column, a dummy on an emitter, a narrow vdd rail), each drawn in a copy by tests/layout_mutants.py
   * - U5
     - A 1 ms supply ramp stopped ngspice at 0.3 to 0.44 ms in a quad switch, so start-up on slow ramps was not shown.
     - moderate
     - Backward Euler and up to 100 iterations a time point (maxord=1 itl4=100) in a bench of its own, stepped in proportion to the ramp (P3).
     - make slow-ramps at every corner, with its attempts and results in doc/slow_ramps.rst
   * - P1
     - At 0 dBm and fast_cold 0.46 V must go. A held tail current alone leaves about 1.53 V and a diode clamp alone about 1.38 V, and a smaller level shift was blocked by the plan's 0.3 V base-collector budget.
     - serious
     - The budget is now reverse transport under 1 percent of the collector current (about 0.5 V of forward bias), and the clamp and a 0.03 V shift are combined. A held tail was not needed, so the transconductors keep their tail resistor and its headroom.
     - overdrive bench (vce_peak_v, vbc_peak_v at each level), and the lo_drive row for any gain that saturation costs
   * - P2
     - A slope detector on hold has no safe threshold: one that catches a 150 ns return fires on 14 mV of 50 MHz ripple.
     - serious
     - A level detector: the core's VBE against a divider of the supply less a PTAT sink, 0.08 to 0.16 V of hysteresis, tripping at 2.12 V falling at typical and between 1.99 and 2.17 V falling over the corners (undervoltage block bench), above the voltage where the reference drops out.
     - startup bench dips and its 125 mV supply step in 10 ns while running, which must leave hold set; undervoltage block bench at every corner and at the crossings (doc/crossings.rst)
   * - P3
     - 100 us and 1 ms ramps at the startup bench's 1 ns step would cost about 22 CPU-minutes a corner, 220 over CI's ten startup runs.
     - serious
     - The slow ramps are a recorded make target, left out of CI, that steps at most a thousandth of the ramp and holds 1 ns steps after the ramp's end.
     - make slow-ramps (doc/slow_ramps.rst, with its CPU), and the README's CPU table
   * - P4
     - The undervoltage detector clears hold on every supply ramp, which disarms the planted fault that tied hold's capacitor to vdd.
     - serious
     - The fault gates the W/L=100 feed pull-ups by boost instead of hold (tests/faults/feed_pullups_on_boost.patch), so a supply ramp from zero no longer lifts the feed.
     - the [[fault]] entry in signoff/iqmixer.toml, which the vce_startup row must catch in CI
   * - V6
     - 0 dBm RF falling in 10 ns: the bases rose on the follower's 40 uA, 1.50 to 1.64 V at slow_cold.
     - serious
     - A comparator drives pull-ups on the LO feed, and 0.5 pF sits across each sense resistor.
     - fall bench, row vce_fall, every corner
