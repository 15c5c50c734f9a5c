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
they hold it, from its extraction. The startup, overdrive and fall benches
run the whole mixer around the extracted core, and the core's bench the core
alone.

The reference, the polyphase filter and the benches of the whole mixer that
hold the quads' collector-emitter voltage (startup, overdrive and fall) were
run at commit b3f9bc5 on 2026-12-23, each at the three crossings, with the
feed boost in the circuit. The transconductor rows and the core's row are from
the runs at commit d639c0f on 2026-12-22 and are marked so; those blocks did
not change after them. No block stopped working and no figure missed its
limit without mismatch. The closest is the fall bench at
slow_fastpass_cold_low, 1.391 V against 1.4 V; with mismatch it misses the
limit there, as the paragraph below the table says.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_typpass_hot_low
     - slow_fastpass_cold_low
     - fast_slowpass_hot_high
   * - ptat_ref: start-up after a ramp or en edge
     - at most 1000 ns
     - 618 ns
     - 559 ns
     - 661 ns
   * - ptat_ref: vb_lo below the load drop (margin)
     - about 0.03 V
     - 0.043 V
     - 0.032 V
     - 0.045 V
   * - ptat_ref: reference npn13G2 collector-emitter
     - at most 1.4 V
     - 0.66 V
     - 0.79 V
     - 0.66 V
   * - ptat_ref: supply current with en low
     - no static path
     - 0.011 uA
     - 0.0013 uA
     - 0.012 uA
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
   * - lo_ppf: LO at the quad bases, 0 dBm, 2.40 to 2.48 GHz
     - at least 0.25 V
     - 0.332 to 0.335 V
     - 0.325 to 0.328 V
     - 0.333 to 0.336 V
   * - lo_ppf: LO phase error, 2.40 to 2.48 GHz
     - at most 3 deg (whole mixer)
     - 0.95 deg
     - 0.23 deg
     - 0.45 deg
   * - lo_ppf: LO gain imbalance
     - at most 0.8 dB (whole mixer)
     - 0.0005 dB
     - 0.002 dB
     - 0.002 dB
   * - mixer_core: collector-emitter, 0 and +6 dBm LO and en low (76 npn13G2) (earlier run)
     - at most 1.4 V
     - 0.78 V
     - 0.88 V
     - 0.77 V
   * - startup: collector-emitter over ramps, en edges, dips and the step
     - at most 1.4 V
     - 0.89 V
     - 1.07 V
     - 0.91 V
   * - startup: delay after a ramp or en edge
     - at most 1000 ns
     - 610 ns
     - 568 ns
     - 665 ns
   * - startup: supply current with en low
     - no static path
     - 0.032 uA
     - 0.017 uA
     - 0.035 uA
   * - overdrive: collector-emitter, +6 dBm LO, RF -8 to 0 dBm, 2.40 and 2.48 GHz
     - at most 1.4 V
     - 1.178 V
     - 1.349 V
     - 1.181 V
   * - overdrive: base-collector forward bias, highest level
     - none (reported)
     - 0.75 V
     - 0.82 V
     - 0.77 V
   * - overdrive: supply current, -8 to 0 dBm
     - none (reported)
     - 2.82 to 3.53 mA
     - 2.31 to 3.39 mA
     - 2.65 to 3.43 mA
   * - fall: collector-emitter, RF falling in 10 ns from 0 dBm to -8 and -40 dBm
     - at most 1.4 V
     - 1.232 V
     - 1.391 V
     - 1.231 V

The fall bench at slow_fastpass_cold_low was also run with 8 mismatch seeds
(``signoff sim crossings/iqmixer_crossings.toml fall --corner
slow_fastpass_cold_low --samples 8``, commit b3f9bc5, 2026-12-23). The worst
collector-emitter voltage of each seed, always in the fall to -40 dBm at
2.48 GHz, was 1.391, 1.391, 1.393, 1.391, 1.391, 1.402, 1.386 and 1.378 V:
mean 1.390 V, sigma 6.9 mV, 1.411 V at mean and 3 sigma. Seed 6 passes the
1.4 V limit by 2 mV, so the feed boost does not hold the quads at 3 sigma of
mismatch at this crossing. At slow_cold, the worst corner of the sign-off, 8
seeds gave 1.390 V at mean and 3 sigma. The repair is open (signoff/pending,
vce_fall_crossing); which part of the crossing, the fast resistors or the
fast capacitors, costs the 15 mV over slow_cold was not run.

The undervoltage block bench at fast_slowpass_hot_high first stopped with
"Timestep too small" in an output clamp as the detector tripped, after the
VBIC thermal node received NaN; with backward Euler (maxord=1, as the bench's
comment says) it ran at the crossings and at all five corners.
