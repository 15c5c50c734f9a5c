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
CROSSING`` (or the mixer_core file for the core's bench) on 2026-12-22. The
three block benches simulate their block as schematic and the drawn core,
where they hold it, from its extraction. The core's bench and the startup
bench run the whole mixer around the extracted core. No block stopped working
and no figure missed its limit, so no row was added.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_typpass_hot_low
     - slow_fastpass_cold_low
     - fast_slowpass_hot_high
   * - ptat_ref: start-up after a ramp or en edge
     - at most 1000 ns
     - 617 ns
     - 553 ns
     - 668 ns
   * - ptat_ref: vb_lo below the load drop (margin)
     - about 0.1 V
     - 0.126 V
     - 0.089 V
     - 0.130 V
   * - ptat_ref: reference npn13G2 collector-emitter
     - at most 1.4 V
     - 0.65 V
     - 0.79 V
     - 0.65 V
   * - ptat_ref: supply current with en low
     - no static path
     - 0.010 uA
     - 0.0004 uA
     - 0.011 uA
   * - rf_gm: pair drain-source above saturation
     - at least 0.15 V
     - 0.467 V
     - 0.480 V
     - 0.664 V
   * - rf_gm: tail current of one transconductor
     - 1.0 mA by design
     - 0.99 mA
     - 1.04 mA
     - 0.96 mA
   * - lo_ppf: LO at the quad bases, 0 dBm, 2.40 to 2.48 GHz
     - at least 0.25 V
     - 0.339 to 0.342 V
     - 0.331 to 0.335 V
     - 0.340 to 0.343 V
   * - lo_ppf: LO phase error, 2.40 to 2.48 GHz
     - at most 3 deg (whole mixer)
     - 0.96 deg
     - 0.23 deg
     - 0.45 deg
   * - lo_ppf: LO gain imbalance
     - at most 0.8 dB (whole mixer)
     - 0.001 dB
     - 0.002 dB
     - 0.001 dB
   * - mixer_core: collector-emitter, 0 and +6 dBm LO and en low
     - at most 1.4 V
     - 0.86 V
     - 0.94 V
     - 0.86 V
   * - startup: collector-emitter over both ramps and en edges
     - at most 1.4 V
     - 0.89 V
     - 1.07 V
     - 0.91 V
   * - startup: delay after a ramp or en edge
     - at most 1000 ns
     - 607 ns
     - 562 ns
     - 673 ns
