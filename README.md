# I/Q downconversion mixer for a 2.4 GHz zero-IF receiver (IHP SG13G2)

This is an active I/Q downconversion mixer for the 2.40 to 2.48 GHz ISM band,
built as analog IP on the IHP SG13G2 open PDK. Each path is a Gilbert cell
whose switching quad is made of npn13G2 bipolar transistors. The bipolar quad
puts far less flicker noise into the baseband than a MOS quad and switches
fully on a few hundred millivolts of LO, which is how we reach a baseband
flicker corner of 100 kHz or below. The RF transconductors are degenerated
sg13_hv NMOS pairs, a two-stage RC polyphase filter makes the quadrature LO,
and a self-biased PTAT reference sets every current and the LO common mode.

```
     lo_p lo_n                                  vdd
        |  |                                     |
   +-----------+ loi_p/n  +-------------------------------------+
   |  lo_ppf   |--------->|             mixer_core              |--> i_p i_n
   |  2 RC     |--------->|  switch_quad I    switch_quad Q     |--> q_p q_n
   +-----------+ loq_p/n  |  load I           load Q            |
        ^ vb_lo           +-------------------------------------+
        |                      ^ ei_p/n               ^ eq_p/n
   +-----------+          +----------+           +----------+
   | ptat_ref  |--vgb---->| rf_gm I  |<--rf_p--->| rf_gm Q  |
   | + start-up|--vtail-->|          |<--rf_n--->|          |
   +-----------+          +----------+           +----------+
        ^ en
```

## Results

All figures below come from the schematic (every block as transistors, with
estimated wire loads), from one `make test` run of the whole sign-off on
2026-12-21 (`signoff run`, five corners, 20 mismatch seeds for the offset),
whose spec table agreed to every digit shown with the earlier `signoff sim`
runs of each bench. The typical column is the typical corner, and the worst
column is the worst of slow_cold, slow_hot, fast_cold and fast_hot. No figure
of this table comes from a model or an extracted layout. The core has since
been drawn, and the figures of the extracted core are in the section on its
layout below.

| Row | Limit | Typical | Worst of the other corners | Bench |
|---|---|---|---|---|
| Image rejection of I + jQ, whole circuit (function_typical, function) | at least 25 dB | 41.9 dB | 50.8 dB (slow_hot) | function |
| Conversion gain, rf pins to each output, 20 MHz offset | at least 8 dB | 10.79 dB | 10.27 dB (slow_cold) | conversion |
| Gain at 0 dBm LO against +6 dBm LO | at most 1 dB | 0.17 dB | 0.20 dB (fast_cold) | conversion |
| I/Q gain imbalance, 2.40 to 2.48 GHz | at most 0.8 dB | 0.004 dB | 0.007 dB (slow_hot) | quadrature |
| I/Q phase error, 2.40 to 2.48 GHz | at most 3 deg | 0.92 deg | 0.50 deg (slow_hot) | quadrature |
| Output DC offset, mean and 3 sigma of 20 seeds | within 20 mV | I 9.7 mV, Q 11.3 mV | typical only | offset |
| Flicker corner (estimate) | at most 100 kHz, stretch 30 kHz | 0.48 kHz | 1.18 kHz (slow_hot) | flicker |
| Supply current | at most 3.2 mA | 2.24 mA | typical only (3.13 mA at fast_hot in a `signoff sim` run) | supply |
| Collector-emitter voltage of all 41 npn13G2, running and with en low | at most 1.4 V | 0.92 V | 0.95 V (fast_cold) | conversion |
| Input 1 dB compression point (stretch) | -18 dBm or better | -12.3 dBm | -14.7 dBm (slow_cold) | compression |
| Start-up after a supply ramp or an en edge | at most 1000 ns | 516 ns | 677 ns (slow_cold) | startup |
| Model gain against the transistors | within 0.5 dB | not built | | model |

The gain from the source's EMF (gain_source_db) is 7.4 dB at typical, and each
rf pin shows about 417 fF (both transconductors, rf_gm bench) for the LNA to
tune out. The flicker corner is an estimate from .noise at frozen LO phases,
without mismatch. Its white floor at typical is 21.4 nV/rtHz at each output.

![I and Q outputs at typical](doc/iq_outputs.png)

The plot is made by `make run` (meas/plot.py) from the conversion bench at
typical, schematic. Open rows and parts not yet built are listed in
`signoff/pending`, and every design failure met so far is in
`doc/design_notes.rst`.

## Setup and the two commands

The project needs these tools, which are on the chip machines of this
workplace: `signoff` (the sign-off command), ngspice 45, the IHP SG13G2 PDK
0.3.0 under `$PDK_ROOT`, GNU make and Python 3 with venv. `signoff` judges
every figure against the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. While rows are still open it ends with
`SIGNOFF OPEN`, and the open rows are listed in `signoff/pending`.

The main job simulates the whole mixer at the typical corner (conversion
bench) and plots the I and Q outputs to `doc/iq_outputs.png`:

    make run

The tests, exactly as CI runs them (the pytest cases of the measurements, the
layout of the core from its script, then `signoff run` on
`signoff/iqmixer.toml` and on `signoff/mixer_core.toml` at every corner, then
the open rows):

    make test

Both commands create `build/venv` and install the Python packages of
`requirements.txt` into it first, and both draw the core with `make layout`,
since every bench simulates its extraction. Magic and KLayout are needed for
that step. On a fresh machine, `bash .ci/run` also
installs the system packages (make, python3-venv) and then runs `make test`.
One bench at one corner, while designing: `make sim BENCH=offset CORNER=slow_hot`.
`make flicker-shift` runs the flicker estimate at typical with its frozen
instants as they are and moved by half a step, and fails unless the corners
agree within 0.5 dB. `make flicker-seeds` runs the flicker bench over 20
mismatch seeds at typical and at slow_hot and writes the results to
`doc/flicker_seeds.rst`.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 2.375 to 2.625 V |
| vss | supply | ground and substrate |
| en | input | enable, high is on, CMOS level referred to vdd |
| rf_p, rf_n | input | RF, 2.40 to 2.48 GHz, from 200 ohm differential with 150 fF per side, AC-coupled on chip |
| lo_p, lo_n | input | LO sine from 100 ohm differential, 0 dBm available, AC-coupled on chip |
| i_p, i_n | output | I baseband, differential, into the VGA (20 kohm across the pair, 1 pF per pin) |
| q_p, q_n | output | Q baseband, the same |

The Q quad's LO lags the I quad's by 90 degrees. For an RF tone above the LO
the Q output leads the I output, and the wanted tone sits at minus the offset
frequency in I + jQ.

## Benches

Every bench feeds the mixer through the source impedances above, with the
VGA load on the outputs (`benches/common/fixture.spice`). Frequencies are
multiples of 10 MHz, so a window of 50 or 100 ns holds whole periods of the
LO, the RF and the 20 MHz output, and the measurements in `meas/` integrate
the waveform exactly over such windows. The supply, offset and flicker
measurements print nothing unless the supply current and the LO at the quads
show a running circuit.

ngspice has no periodic noise analysis, so the flicker corner is an estimate.
The flicker bench runs a transient of the whole mixer, 10 ns of settling and
two LO cycles, and reads the LO at both quads over the second cycle. It then
freezes the LO at 64 instants (more where a half-step shift of the instants
would move the corner by 0.5 dB or more). At each instant the LO source is
idled and DC sources in series with the quad bases hold the LO voltage of that
instant, so the polyphase filter keeps its baseband resistance and noise.
Every frozen operating point must draw the running circuit's supply current
and show each path's load drop within 5 percent, or the bench stops. .noise
gives each device's output density. The sign of each device's transfer comes
from the same .noise runs, through two sign probes for each pair of nets
across a flicker source, noise sources that inject one noise current across
the pair and into or out of the outputs. A device's flicker is averaged over the
instants with its sign before squaring, because the quad carries it with a
sign that follows the LO. A device without a probe keeps a plus sign, which
bounds it from above, and the bench stops if such devices could move the
corner by more than 0.1 dB. The white floor is the average over the instants
of the white sources alone, from a second set of runs in which the RF
coupling capacitors are bridged with 1 F. Without the bridge the gate-bias
resistors' baseband noise, which the running mixer chops away, would raise
the floor by about 12 dB. The bridged runs would count the RF source's noise
2.3 times, because at 2.44 GHz the LNA's 150 fF and the pins' capacitance
divide it down, so the bench scales the source's share of the floor by that
divider, measured with AC runs at the LO (0.437 at typical on the schematic).
A noise source whose name is not on the bench's lists of the kit's flicker
and white sources stops it.
The bench prints corner_khz for each path for the flicker rows, and
corner_i_khz and corner_q_khz once each, which the mismatch rows hold at
slow_hot over 5 seeds.

User CPU time of one run of each bench at the typical corner, one ngspice
thread each, measured with `/usr/bin/time` around `signoff sim` on this
8-core machine while other benches ran beside it:

| Bench | What it runs | CPU at typical |
|---|---|---|
| function | 150 ns, LO 0 dBm at 2.44 GHz, RF -40 dBm 20 MHz above | 104 s |
| conversion | 150 ns at 0 dBm and +6 dBm LO, 60 ns with en low | 243 s |
| quadrature | 150 ns at each of 2.40, 2.44 and 2.48 GHz | 285 s |
| offset | 54 ns with the RF idle, 20 mismatch seeds | 589 s for the 20 seeds |
| supply | 75 ns running and 75 ns with en low | 81 s |
| startup | 100 ns and 10 us supply ramps and an en edge, 1 ns steps | 47 s |
| compression | 100 ns at each of -40, -20, -16, -12 and -8 dBm | 300 s |
| flicker | 10 ns and two LO cycles, then .noise at 64 frozen LO phases, open and bridged | 50 s (52, 51, 76 and 113 s at slow_cold, fast_cold, slow_hot and fast_hot, about 68 s a mismatch seed at slow_hot) |
| ptat_ref | block bench: ramps, enable and load steps | 11 s |
| lo_ppf | block bench: the filter into both quads | 15 s |
| rf_gm | block bench: both transconductors into the quads | 30 s |
| conversion (mixer_core.toml) | 55 ns at each of 0 and +6 dBm LO and with en low, extracted core | 73 s |

Each offset seed needs the 50 ns of settling that the specification allows
before its window of ten LO periods. The flicker bench took 219 s at typical
and 20 minutes of wall time at slow_hot before its signs came from its noise
runs. Its rows now cost about 11 CPU-minutes a CI run, five corners and five
mismatch seeds at slow_hot, by the sum of the runs above.

## Layout of the core

The two switching quads and their loads (the cell mixer_core) are drawn by
`layout/mixer_core.tcl`, a Magic script that `make layout` runs. It writes
`build/layout/mixer_core.gds`, which is built from source every time and never
committed. The npn13G2 devices are the kit's own cell from `sg13g2_pr.gds`,
read after `gds readonly true` so that its layers stay as the kit drew them.
The rppd loads come from Magic's device generator with `bar 0`, and
`layout/extblock.py` adds the EXTBlock layer over them, which Magic leaves
out.

![Layout of the mixer core](doc/mixer_core_layout.png)

The picture is made by `make layout-plot` (`layout/plot.py`, KLayout) from
the GDS that the script writes. The I quad is on the left and the Q quad on
the right, each with its load above it.

Each quad is a 4 by 4 array of Nx = 1 instances in which every row and every
column holds each of the four switches once, so the four switches share the
array's centre as their centroid. Rows alternate in orientation, so that base
sides face base sides and collector sides face collector sides, and a frame of
20 dummy devices, each with its three terminals tied to the substrate ring,
surrounds the array. Row tracks run in Metal3 and the straps that gather them
in Metal4. The p and n straps of each pair sit at mirrored positions about the
quad's centre line, and the order of the two tracks of each pair changes from
row to row. The two quads sit side by side, 45.6 um apart centre to centre,
with a vss shield from Metal1 to Metal4 between them, and the LO of each quad
enters from below at its own centre line.

Each load is ten strips of rppd, 3 um wide and 69.2 um long. The outer two are
dummies with both ends on vdd. The inner eight are wired ABBAABBA, so that
each resistor is four strips in parallel (the 12 um of the schematic) and both
share one centroid. LVS merges the parallel strips and instances and drops the
shorted dummies.

| Pin | Layer | Place |
|---|---|---|
| vdd | Metal3 | rail over the top ends of both loads |
| vss | Metal4 | foot of the shield between the quads, joined to every substrate ring |
| ei_p, ei_n, loi_p, loi_n | Metal4 | bottom edge, under the I quad |
| eq_p, eq_n, loq_p, loq_n | Metal4 | bottom edge, under the Q quad |
| i_p, i_n, q_p, q_n | Metal3 | left ends of the output tracks between each quad and its load |

`signoff run signoff/mixer_core.toml` holds the drawn core to zero DRC
errors in the kit's deck, an LVS match and its extraction (capacitance only),
and runs its vce row on the bench `benches/core/conversion.sp`: the whole
mixer around the extracted core, at 0 and +6 dBm LO and with en low. The
planted fault `tests/faults/collector_on_wrong_load.patch` lands the n
collector strap of each quad on the p output track, and LVS catches it.

The wiring capacitance below comes from `signoff extract` of the layout
(Magic, capacitance only). No coupling was extracted between any net of the I
quad and any net of the Q quad.

| Net pair | p to n | p total | n total | p to vss | n to vss |
|---|---|---|---|---|---|
| loi_p, loi_n (and loq) | 12.70 fF | 23.93 fF | 23.93 fF | 3.41 fF | 3.41 fF |
| ei_p, ei_n (and eq) | 19.55 fF | 34.42 fF | 34.44 fF | 4.22 fF | 4.22 fF |
| i_p, i_n (and q) | 14.57 fF | 31.28 fF | 30.60 fF | 8.97 fF | 8.20 fF |

The runs below simulate the whole mixer with the extracted core at the typical
corner (`signoff sim` of each bench). The schematic's figures, with the
estimated wire loads that the core has now lost, are those of the results
table above.

| Figure | Extracted core | Schematic |
|---|---|---|
| Supply current (supply) | 2.235 mA | 2.24 mA |
| Image rejection (function) | 41.68 dB | 41.9 dB |
| Conversion gain, I and Q (conversion) | 10.62 dB | 10.79 dB |
| Gain at 0 dBm LO against +6 dBm LO (conversion) | 0.16 dB | 0.17 dB |
| I/Q phase error, worst of 2.40, 2.44 and 2.48 GHz (quadrature) | 0.94 deg | 0.92 deg |
| Collector-emitter voltage, all 81 npn13G2 (conversion) | 0.920 V | 0.92 V |

The core's own vce row (mixer_core.toml, the core's 72 npn13G2 with their 40
dummies) read 0.918 V at typical and 0.951 V at fast_cold in a whole
`signoff run` of that configuration, against 0.92 V and 0.95 V on the
schematic.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the top level `iqmixer.spice` |
| layout/ | the Magic script of the core, its EXTBlock step and its picture |
| benches/ | ngspice decks of the whole mixer, and block benches in `benches/blocks/` |
| meas/ | the measurements (Python, numpy and scipy) |
| tests/ | pytest cases of known answer, with their inputs in `tests/cases/` |
| signoff/ | the configurations, the locked limits and the list of open rows |
| doc/ | design notes, the design review and plots |

The limits come from the specification and are locked in
`signoff/iqmixer.limits.toml` and `signoff/mixer_core.limits.toml`. The reference paper behind the design is
"2.4-GHz Low-Noise Direct-Conversion Receiver With Deep N-Well Vertical-NPN
BJT Operating Near Cutoff Frequency", IEEE Transactions on Microwave Theory
and Techniques, vol. 59, no. 12, December 2011, sections III-B and III-C.
