Runs at the crossings of the ranges
===================================

Each block's shortest bench was run once, outside CI, at the three crossings
that the specification's ranges allow. The corners are in
crossings/iqmixer_crossings.toml and crossings/mixer_core_crossings.toml,
which include the signed-off configurations and add these three:

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS and npn13G2
     - rppd and cap_cmim
     - Supply
     - Temperature
   * - fast_typpass_hot_low
     - fast
     - typical
     - 2.375 V
     - 85 C
   * - slow_fastpass_cold_low
     - slow
     - fast
     - 2.375 V
     - -20 C
   * - fast_slowpass_hot_high
     - fast
     - slow
     - 2.625 V
     - 85 C

Every run was ``signoff sim crossings/iqmixer_crossings.toml BENCH --corner
CROSSING --samples 0`` (or the mixer_core file for the core's bench). The
block benches simulate their block as schematic and the drawn core, where
they hold it, from its extraction. The core's bench, the startup bench and
the overdrive bench run the whole mixer around the extracted core.

The blocks that the safe-operating-area repairs changed, the reference (sense
network, level shift, undervoltage detector) and the core (output clamps,
current-density layout), were run again at commit d639c0f on 2026-12-22 with
their shortest benches, the undervoltage block bench, the startup bench and
the overdrive bench. The transconductor and polyphase-filter rows are from
the earlier runs of the same day, before those changes; those blocks did not
change. No block stopped working and no figure missed its limit, so no row
was added. The closest is the overdrive bench at slow_fastpass_cold_low,
1.349 V against 1.4 V, inside the plan's 1.35 V budget by 1 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_typpass_hot_low
     - slow_fastpass_cold_low
     - fast_slowpass_hot_high
   * - ptat_ref: start-up after a ramp or en edge
     - at most 1000 ns
     - 621 ns
     - 561 ns
     - 664 ns
   * - ptat_ref: vb_lo below the load drop (margin)
     - about 0.03 V
     - 0.043 V
     - 0.032 V
     - 0.046 V
   * - ptat_ref: reference npn13G2 collector-emitter
     - at most 1.4 V
     - 0.66 V
     - 0.79 V
     - 0.66 V
   * - ptat_ref: supply current with en low
     - no static path
     - 0.010 uA
     - 0.0006 uA
     - 0.011 uA
   * - undervoltage: supply where hold is cleared, falling
     - between about 2.0 and 2.3 V
     - 2.054 V
     - 2.162 V
     - 2.052 V
   * - undervoltage: supply where hold is released, rising
     - above the falling trip
     - 2.150 V
     - 2.250 V
     - 2.148 V
   * - rf_gm: pair drain-source above saturation (earlier run)
     - at least 0.15 V
     - 0.467 V
     - 0.480 V
     - 0.664 V
   * - rf_gm: tail current of one transconductor (earlier run)
     - 1.0 mA by design
     - 0.99 mA
     - 1.04 mA
     - 0.96 mA
   * - lo_ppf: LO at the quad bases, 0 dBm, 2.40 to 2.48 GHz (earlier run)
     - at least 0.25 V
     - 0.339 to 0.342 V
     - 0.331 to 0.335 V
     - 0.340 to 0.343 V
   * - lo_ppf: LO phase error, 2.40 to 2.48 GHz (earlier run)
     - at most 3 deg (whole mixer)
     - 0.96 deg
     - 0.23 deg
     - 0.45 deg
   * - lo_ppf: LO gain imbalance (earlier run)
     - at most 0.8 dB (whole mixer)
     - 0.001 dB
     - 0.002 dB
     - 0.001 dB
   * - mixer_core: collector-emitter, 0 and +6 dBm LO and en low (76 npn13G2)
     - at most 1.4 V
     - 0.78 V
     - 0.88 V
     - 0.77 V
   * - startup: collector-emitter over ramps, en edges, dips and the step
     - at most 1.4 V
     - 0.89 V
     - 1.08 V
     - 0.92 V
   * - startup: delay after a ramp or en edge
     - at most 1000 ns
     - 612 ns
     - 570 ns
     - 665 ns
   * - startup: supply current with en low
     - no static path
     - 0.030 uA
     - 0.016 uA
     - 0.033 uA
   * - overdrive: collector-emitter, +6 dBm LO, RF -8 to 0 dBm, 2.40 and 2.48 GHz
     - at most 1.4 V
     - 1.180 V
     - 1.349 V
     - 1.185 V
   * - overdrive: base-collector forward bias, highest level
     - none (reported)
     - 0.73 V
     - 0.79 V
     - 0.75 V
   * - overdrive: supply current, -8 to 0 dBm
     - none (reported)
     - 2.72 to 3.42 mA
     - 2.23 to 3.31 mA
     - 2.56 to 3.34 mA

The undervoltage block bench at fast_slowpass_hot_high first stopped with
"Timestep too small" in an output clamp as the detector tripped, after the
VBIC thermal node received NaN; with backward Euler (maxord=1, as the bench's
comment says) it ran at the crossings and at all five corners.
