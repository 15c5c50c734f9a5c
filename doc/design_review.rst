Design review
=============

The plan was reviewed against the requirements before any design work. Each
finding below names the case that failed, how serious it is, what was done,
and the test or bench run that covers it. The last rows come from a second
reading of the plan and are named S1 onwards.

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
     - vb_lo comes from 14 segments of the load resistor carrying mirrored PTAT current, so it sits the load drop plus about 0.1 V below vdd.
     - conversion bench (vbc_peak_v, lo_delta_db) at every corner, ptat_ref block bench (vb_lo_margin_v)
   * - R3
     - The VCE figure covered only the quads, while a reference bipolar under a PMOS diode or a quad with en low could see about vdd.
     - serious
     - The reference's bipolars are diode-connected with their emitters on vss. The measurement flattens the simulated netlist, counts every npn13G2 and refuses a run where any device's nets were not saved.
     - conversion bench, running at 0 and +6 dBm and with en low, at every corner (npn_count, vce_peak_v)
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
     - Start-up runs without the LO, compression uses 50 ns windows, and each bench's CPU time at typical is measured.
     - CPU table in the README
   * - R8
     - 16 uniform instants undersample the zero-crossing window, so the flicker corner could move by several dB.
     - serious
     - At least 64 instants, doubled until a half-step shift moves the phase average of a bipolar pair's tanh transfer, at the measured LO amplitude and the corner's temperature, by under 0.25 dB (0.5 dB of corner).
     - test_phase_average_matches_closed_form, test_half_step_shift_moves_the_corner_under_half_a_db, test_instant_count_grows_with_the_lo, and make flicker-shift, which runs the estimate with and without the half-step shift and fails unless the corners agree within 0.5 dB. At typical on the schematic it read 0.537 and 0.539 kHz for I (+0.02 dB) and 0.538 kHz both ways for Q.
   * - R9
     - A dead circuit would meet the supply, offset and flicker limits.
     - minor
     - These measurements print nothing unless the supply current and the LO at the quads show a running circuit. The flicker bench also holds every frozen operating point to the running circuit's supply current and to each path's load drop, within 5 percent.
     - test_dead_mixer_prints_no_offset, test_dead_mixer_prints_no_supply_current, test_frozen_point_with_a_dead_part_fails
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
