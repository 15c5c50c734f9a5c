# I/Q downconversion mixer for a 2.4 GHz zero-IF receiver (IHP SG13G2)

This is an active I/Q downconversion mixer for the 2.40 to 2.48 GHz ISM band,
built as analog IP on the IHP SG13G2 open PDK. Each path is a Gilbert cell
whose switching quad is made of npn13G2 bipolar transistors. The bipolar quad
puts far less flicker noise into the baseband than a MOS quad and switches
fully on a few hundred millivolts of LO, which is how we reach a baseband
flicker corner of 100 kHz or below. The RF transconductors are degenerated
sg13_hv NMOS pairs, a two-stage RC polyphase filter makes the quadrature LO,
and a self-biased PTAT reference sets every current. The LO common mode at
the quad bases is taken from the collectors themselves, 0.03 V below their
sensed common mode, a diode-connected npn13G2 each way across each output
pair bounds the swing under strong RF, and an undervoltage detector lets the
bases ride up with the collectors after a supply dip. So the quads keep their
collector-emitter voltage under 1.4 V in every state that the benches rate:
power-up, en edges, supply dips, and RF up to 0 dBm and falling from it.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the page to design
a receive channel from. It holds the ports and operating conditions, every
figure of the specification over the corners with its source and run, the
main curves, the Verilog-A model and what was not run or not met.

```
     lo_p lo_n                                  vdd
        |  |                                     |
   +-----------+ loi_p/n  +-------------------------------------+
   |  lo_ppf   |--------->|             mixer_core              |--+--> i_p i_n
   |  2 RC     |--------->|  switch_quad I    switch_quad Q     |--+--> q_p q_n
   +-----------+ loq_p/n  |  load I           load Q            |  |
     ^ vb_lo ^ hold       +-------------------------------------+  |
     |       |                 ^ ei_p/n               ^ eq_p/n     |
   +-----------+          +----------+           +----------+      |
   | ptat_ref  |--vgb---->| rf_gm I  |<--rf_p--->| rf_gm Q  |      |
   | + start-up|          |          |<--rf_n--->|          |      |
   +-----------+          +----------+           +----------+      |
     ^ en  ^ collector common mode, sensed from the four outputs ---+
```

## Results

The figures come from three kinds of run, and every one says which. The
extracted-core columns of the transistor rows are the CI run of commit
b3f9bc5 on 2026-12-23 (`bash .ci/run` in a fresh clone with an empty HOME, `signoff
run` of both configurations, five corners, the mismatch seeds that the rows
ask for). There the whole mixer is simulated with the drawn core from its
extraction and the other blocks as schematics. signoff's table and
values.csv label every row of iqmixer.toml "schematic", because that
configuration is of kind models and names no netlist; the npn_count rows
(85 npn13G2, of which the 40 dummies exist only in the drawn core's
extraction) show that the extraction is what ran. The schematic column is
`signoff sim ... --corner typical --samples 0 --schematic` of each bench at
the tree of commit f9c6593 on 2026-12-22, with every block as its schematic
(the core without the wire loads it lost once drawn), before the overdrive
windows, the frozen-point solves and the feed boost, and was not run again.
The model rows are the model bench of the
same CI run. The worst column is the worst over the five corners, with its
corner.

| Row | Limit | Schematic, typical | Extracted core, typical | Extracted core, worst | Bench |
|---|---|---|---|---|---|
| Image rejection of I + jQ (function_typical, function) | at least 25 dB | 41.8 dB | 42.6 dB | 42.6 dB (typical) | function |
| Conversion gain, rf pins to each output, 20 MHz offset | at least 8 dB | 10.53 dB | 10.19 dB | 9.84 dB (slow_hot) | conversion |
| Gain at 0 dBm LO against +6 dBm LO | at most 1 dB | 0.15 dB | 0.17 dB | 0.19 dB (fast_cold) | conversion |
| I/Q gain imbalance, 2.40 to 2.48 GHz | at most 0.8 dB | 0.013 dB | 0.006 dB | 0.006 dB (typical) | quadrature |
| I/Q phase error, 2.40 to 2.48 GHz | at most 3 deg | 0.95 deg | 0.94 deg | 0.94 deg (typical) | quadrature |
| Output DC offset, mean and 3 sigma of 20 seeds (offset_i, offset_q) | within 20 mV | not run | I 14.5 mV, Q 13.6 mV | typical only | offset |
| Flicker corner, no mismatch (estimate) | at most 100 kHz, stretch 30 kHz | 0.53 kHz | 0.53 kHz | 1.22 kHz (slow_hot) | flicker |
| Flicker corner, mean and 3 sigma of 5 seeds (own rows, estimate) | at most 100 kHz, stretch 30 kHz | not run | slow_hot only | I 1.89 kHz, Q 2.36 kHz (slow_hot) | flicker |
| Supply current | at most 3.2 mA | 2.16 mA | 2.24 mA | typical only | supply |
| Supply current, mean and 3 sigma of 20 seeds (own row) | at most 3.2 mA | not run | 2.52 mA | typical only | offset |
| Collector-emitter voltage of every npn13G2: 0 and +6 dBm LO, strong RF (-8 dBm), en low (vce) | at most 1.4 V | 1.229 V | 1.230 V | 1.282 V (slow_cold) | conversion |
| Collector-emitter voltage of every npn13G2, +6 dBm LO, RF at -8, -4 and 0 dBm, 2.40 and 2.48 GHz (own row vce_overdrive) | at most 1.4 V | 1.273 V | 1.275 V | 1.329 V (fast_cold) | overdrive |
| Collector-emitter voltage of every npn13G2, RF falling in 10 ns from 0 dBm to -8 dBm (+6 and 0 dBm LO) and to -40 dBm (own row vce_fall) | at most 1.4 V | not run | 1.319 V | 1.376 V (slow_cold) | fall |
| Collector-emitter voltage of every npn13G2 over ramps, en edges, dips and a step (vce_startup) | at most 1.4 V | 1.065 V | 1.005 V | 1.089 V (slow_cold) | startup |
| Input 1 dB compression point (stretch) | -18 dBm or better | -11.47 dBm | -11.58 dBm | -13.37 dBm (slow_cold) | compression |
| Start-up after a supply ramp or an en edge | at most 1000 ns | 603 ns | 602 ns | 755 ns (slow_hot) | startup |
| Model gain against the transistors (model_gain) | within 0.5 dB | not run | 0.255 dB | 0.255 dB (typical) | model |
| Model gain, lower path (own row model_gain_min) | at least 8 dB | not run | 9.93 dB | 9.85 dB (slow_hot) | model |

Both configurations ended SIGNOFF PASS in that run, and both planted
circuit faults were caught. The core's own configuration,
signoff/mixer_core.toml, gave zero DRC errors, an LVS match, and its vce row
at 0.868 V (slow_cold) over the core's 76 npn13G2 (32 switches, 4 clamps and
40 dummies), at 0 and +6 dBm LO and with en low.

The collector-emitter figures are set by strong RF. At +6 dBm LO with the
RF at 0 dBm available, the highest is 1.329 V at fast_cold (overdrive bench),
with the output clamps and the 0.03 V level shift in place. When that RF
falls in 10 ns, the highest is 1.376 V at slow_cold (fall bench, the fall to
-40 dBm at 2.48 GHz), 24 mV under the limit, with the feed boost lifting the
bases. Eight mismatch seeds of the fall bench at slow_cold read 1.367 to
1.383 V, mean 1.374 V and sigma 5.3 mV, so 1.390 V at mean and 3 sigma
(signoff sim, 2026-12-23, not a CI row). At the crossing
slow_fastpass_cold_low, outside the sign-off's corners, 8 seeds give 1.411 V
at mean and 3 sigma and one seed 1.402 V, over the limit; that repair is
open (doc/crossings.rst, signoff/pending). The strong-signal state of the
conversion bench (-8 dBm) reads 1.282 V at slow_cold. The supply current
rises with the RF, to 4.06 mA at fast_hot and 0 dBm. Over supply ramps, en
edges, dips to 1.5 and 1.9 V and a 125 mV step the highest is 1.089 V
(slow_cold).

The model agrees with the transistors within 0.05 dB at four corners and by
0.255 dB at typical, where the cause of the difference was not isolated
(datasheet, What was not run or not met).

With mismatch the flicker corner is quoted from the 20 seeds of
`make flicker-seeds` as well (doc/flicker_seeds.rst, extracted core, made at
an earlier commit and not run again): mean and 3 sigma 1.1 kHz at typical
and 2.2 kHz at slow_hot. All flicker corners are estimates from .noise at
frozen LO phases. The gain from the source's EMF to each output (lower
path), the white floor, the DSB noise figure estimate and the rf pin
admittance are in the datasheet's table of figures at each corner, from
`make datasheet` over the same CI run. Runs at the crossings of the ranges are in
doc/crossings.rst.

![I and Q outputs at typical](doc/iq_outputs.png)

The plot is made by `make run` (meas/plot.py), which runs the conversion bench
at typical with the extracted core and titles the picture from the run.
Open rows and parts not yet built are listed in `signoff/pending`, and every
design failure met so far is in `doc/design_notes.rst`, with the design review
in `doc/design_review.rst`.

## Setup and the two commands

The project needs these tools, which are on the chip machines of this
workplace: `signoff` (the sign-off command), ngspice 45, OpenVAF (for the
Verilog-A model), the IHP SG13G2 PDK 0.3.0 under `$PDK_ROOT`, GNU make and
Python 3 with venv. `signoff` judges
every figure against the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. While rows are still open it ends with
`SIGNOFF OPEN`, and the open rows are listed in `signoff/pending`.

The main job simulates the whole mixer at the typical corner (conversion
bench) and plots the I and Q outputs to `doc/iq_outputs.png`:

    make run

The tests, exactly as CI runs them (the pytest cases of the measurements,
the layout of the core from its script and its layout test with the
deliberate layout bugs, then `signoff run` on every configuration in
`signoff/`, `iqmixer.toml` and `mixer_core.toml`, at every corner, then the
open rows):

    make test

Both commands create `build/venv` and install the Python packages of
`requirements.txt` into it first, and both draw the core with `make layout`,
since every bench simulates its extraction. Magic and KLayout are needed for
that step. On a fresh machine, `bash .ci/run` also
installs the system packages (make, patch, python3-venv) and then runs
`make test`. The CI run of commit b3f9bc5 on 2026-12-23 took 161.6
CPU-minutes (9632 s user and 65 s system, `/usr/bin/time` around `bash
.ci/run`) and 26 min 39 s, with an empty HOME in a fresh clone on this 8-core
machine and nothing else running. That is inside the aim of 30 minutes and
over the aim of 150 CPU-minutes, so the cost is open (signoff/pending). Read
from the times of its run folders, the benches' shares were about 39
CPU-minutes for flicker (10 runs), 20 for fall, 19 for model, 19 for
overdrive, 13 for conversion, 11 for quadrature, 8 for compression, 5 for
offset (20 seeds), 5 for startup and 3 for function, 12 for the two planted
faults' reruns, with the unit and layout tests and the core's configuration
on top. The same simulations took 478.4 CPU-minutes and 77 min in the CI run
of commit caa020f earlier that day on a machine of the same kind, so a
machine's speed can differ threefold, and the CPU table below is for
comparing benches with each other.
One bench at one corner, while designing: `make sim BENCH=offset CORNER=slow_hot`.
`make flicker-shift` runs the flicker estimate at typical with its frozen
instants as they are and moved by half a step, and fails unless the corners
agree within 0.5 dB. `make flicker-seeds` runs the flicker bench over 20
mismatch seeds at typical and at slow_hot and writes the results to
`doc/flicker_seeds.rst`.

The records too long for CI run the model, or the transistors where the
model has nothing to say, and each writes its page with the run that made it
and every run that failed:

| Command | What it runs | Page | CPU |
|---|---|---|---|
| `make iip3` | two-tone IIP3 of the model at each corner, and the same two tones on the transistors at typical | doc/iip3.rst | 21 CPU-minutes, of which 319 s the transistor run |
| `make noise-spectrum` | the model's output noise from 10 Hz to 100 MHz at each corner, nominal and 3 mismatch seeds, fitted to the flicker estimate | doc/noise_spectrum.rst | 54 CPU-minutes |
| `make slow-ramps` | start-up of the transistors, core extracted, on supply ramps of 100 us and 1 ms from zero with en following vdd, at each corner, two runs at a time | doc/slow_ramps.rst | 50 CPU-minutes |
| `make datasheet` | the model bench at each corner and the model's sweeps of LO power and RF level at typical, then the datasheet's tables and pictures over the sign-off run in `SIGNOFF_RUN` | doc/datasheet_figures.rst | 9 CPU-minutes |

The pages of `make iip3`, `make noise-spectrum` and `make flicker-seeds`
were made at earlier commits (iip3 and noise-spectrum at 2a59996, the
flicker seeds landed with cb770de), before the output
clamps, the 0.03 V level shift and the undervoltage detector, and were not
run again on this circuit, so their figures stand for those commits.

The ports, operating conditions and pin loads are in the datasheet.

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, and
`circuits/iqmixer.spice` joins them with estimated wire loads between blocks.

| Block | Ports | What it does |
|---|---|---|
| ptat_ref | vdd vss en sense_ip sense_in sense_qp sense_qn vgb vb_lo hold feed_cm boost | 1:24 delta-VBE reference with start-up, the transconductors' gate bias from a replica, vb_lo from the sensed collector common mode, the hold signal, and the comparator that drives boost |
| lo_ppf | lo_p lo_n vb_lo hold feed_cm boost loi_p loi_n loq_p loq_n vdd vss | LO coupling, two RC polyphase stages, pull-ups on the LO feed while hold or boost is low, and the feed's common mode (feed_cm) |
| rf_gm | rf_p rf_n vgb out_p out_n vss | RF coupling, degenerated sg13_hv NMOS pair with a 120 ohm tail resistor |
| mixer_core | vdd vss ei_p ei_n eq_p eq_n loi_p loi_n loq_p loq_n i_p i_n q_p q_n | both npn13G2 switching quads (switch_quad) and their rppd loads (load), the drawn cell |

The reference keeps the quads safe in every state. Four 30 kohm resistors
sense the common mode of the outputs, the level shift's 4 uA puts that node
0.03 V below the collectors, and a PMOS follower copies it to vb_lo, which
feeds the quad bases through the polyphase filter. The bases therefore follow
the collectors whatever current the quads carry. The follower sinks hard but
pulls up on 40 uA, which is too slow when strong RF falls and the collectors
jump up by 0.3 to 0.5 V within 10 ns. For that a comparator in the reference
watches the sensed common mode, which 0.5 pF across each sense resistor keeps
within a nanosecond of the collectors, against feed_cm, the common mode of
the LO feed nodes. When the sensed node stands about 20 mV higher, boost goes
low and two small PMOS pull-ups lift the feed nodes directly, at up to
0.5 mA, until the bases have caught up (doc/design_notes.rst, "Quads above
1.4 V when strong RF falls"). At rest the comparator keeps them off. The shift was 0.1 V until the
overdrive bench showed that a small shift and the output clamp together keep
the quads under 1.4 V at 0 dBm of RF (doc/design_notes.rst, "Quads above
1.4 V under strong RF"). While en is low, while the supply is under the
undervoltage detector's trip point (falling 2.12 V and rising 2.21 V at
typical, 1.99 to 2.17 V falling and 2.15 to 2.25 V rising over the corners,
undervoltage block bench), and for about
150 ns after the loop starts or the supply returns, the hold node turns on
PMOS pull-ups from the LO feed nodes to vdd, W/L=100, which lift the LO feed
and so the quad bases with the collectors through a ramp or a dip. hold
starts at zero on its own 1 pF and is charged by two mirror units once the
loop runs. The detector compares the reference's own VBE with a divider of
the supply less a PTAT sink. The boost comparator lifts the feed on a
returning supply as well, so the startup bench's dips pass even with the
detector disabled. The planted fault `tests/faults/feed_pullups_on_boost.patch`
gates the W/L=100 pull-ups by boost instead of hold, so that nothing lifts
the feed through a supply ramp from zero, and the startup bench catches it
through the vce_startup row. Each load cell holds its output clamp.

## Benches

Every bench feeds the mixer through the source impedances above, with the
VGA load on the outputs (`benches/common/fixture.spice`). Frequencies are
multiples of 10 MHz, so a window of 50 or 100 ns holds whole periods of the
LO, the RF and the 20 MHz output, and the measurements in `meas/` integrate
the waveform exactly over such windows. A measurement whose figure a dead
circuit would meet prints nothing unless the circuit runs in every path: at
least 1.4 mA of supply current, at least 0.3 V of drop across each path's
loads, and at least 0.1 V of LO at each quad's bases. One path dead leaves
its loads with no drop at any corner, while the supply current of a mixer with
one path dead at fast_hot (1.75 mA) is above that of a whole one at slow_cold
(1.57 mA).

Four benches hold the quads' safe operating area. The conversion bench
takes the peak collector-emitter voltage of every npn13G2 at 0 and +6 dBm LO
with a small RF tone, in a strong-signal state (+6 dBm LO, RF at -8 dBm) and
with en low, and prints the transconductor pairs' drain-source margin above
saturation (vds_margin_v). The overdrive bench drives +6 dBm of LO at 2.40
and at 2.48 GHz with the RF 20 MHz above, and steps the RF from -8 to -4 to
0 dBm available in one run for each LO: 20 ns of settling after the
operating point and after each step, then one 50 ns window a level. It prints
vce_peak_v, vbc_peak_v and the supply current at each level, and the
project's row vce_overdrive holds the peak to 1.4 V at every corner. The
fall bench lets a 0 dBm RF signal fall linearly in 10 ns, the way it ends when
a blocker stops or the LNA steps its gain: to -8 dBm at +6 and at 0 dBm LO
(2.40 GHz) and to -40 dBm at +6 dBm LO (2.48 GHz). Each run holds 0 dBm from
the operating point for 70 ns and goes on for 100 ns after the fall, and the
project's row vce_fall holds the peak over every npn13G2 from 50 ns before
the fall to its end to 1.4 V at every corner. The
startup bench runs a 100 ns and a 10 us supply ramp, en falling and rising
with en following vdd through 1 kohm, then supply dips to 1.5 V for 1 us with
returns in 100, 150 and 300 ns and to 1.9 V with 20 ns edges, then a 125 mV
step in 10 ns, all at a 1 ns step; it requires the circuit to run again after
each dip, refuses a step that cleared hold, and holds every npn13G2 to 1.4 V
over all of it (vce_startup). Start-up on ramps of 100 us and 1 ms is the
record `make slow-ramps` below.

Every operating point comes from a transient of 1.5 us from zero, as the
circuit powers up, set by `optran` in the init of both configurations: once
the feed boost was in, gmin and source stepping ran a self-heating device
into NaN at fast_hot (doc/design_notes.rst, "Quads above 1.4 V when strong
RF falls"). Every bench of the whole mixer includes
`benches/common/fixture.spice`, which also skips ngspice's first Newton
iteration from zero (noopiter), since that iteration ran a self-heating device
into NaN in the supply bench at typical and in two offset seeds
(doc/design_notes.rst, "Operating points that ran into NaN").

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
and white sources stops it. Gmin stepping ran into NaN at most frozen points
at the hot corners once the undervoltage detector was in, so every frozen
point is found by a transient of 1.5 us from zero, the way the circuit powers
up, with 100 pS across each junction. The frozen netlist leaves out the drawn
core's dummies, whose terminals all sit on vss and which left the matrix
singular, and turns off the npn13G2 self-heating, whose thermal node ran into
NaN in about one solve in ten at 85 C (it would raise a device by 1 to 2 K).
The noise runs keep the kit's models otherwise. A point that fails is solved
once more, with all its noise runs, by a transient with 5 ns steps (the bench
prints retried_instants), and a point that fails twice stops the bench. The
floor runs bridge each coupling capacitor with a DC source that holds the
flicker run's voltage across it, in series with a noiseless resistor, since
the transient cannot charge a 1 F bridge.
The bench prints corner_khz for each path for the flicker rows, and
corner_i_khz and corner_q_khz once each, which the mismatch rows hold at
slow_hot over 5 seeds.

User CPU time of one run of each bench at the typical corner, without
mismatch, measured with `/usr/bin/time` around `signoff sim` on 2026-12-22:
"before" is commit 2138cfb, before the repairs of the safe operating area,
and "after" is this circuit (the tree of commit d639c0f with the fixture's
noopiter), each with the core extracted, and the schematic column the same
circuit with `--schematic`. All of them ran eight at a time on this 8-core
machine with `make slow-ramps` beside them, so each reads about twice what
it would alone (compression read 70 s at typical on a quieter machine
before), and the columns are for comparing with each other. The CI column
multiplies the "after" time by the runs that CI makes of the bench (corners,
mismatch seeds and the planted faults' reruns). The flicker bench grew most,
by half, because every frozen point then went through gmin stepping; the
overdrive bench is new. The overdrive, flicker and model rows were measured
again at commit 2fd612b (shorter overdrive settling, frozen points and block
runs from transients), each run beside the CI run of that commit on the same
machine, and their schematic column was not run again. The fall row is this
circuit (the tree of commit caa020f) on 2026-12-23, run beside five other
simulations, and its CI column is read from the run folders of the CI run
of commit b3f9bc5. The CI run itself is measured whole in the section on
setup above.

| Bench | What it runs | Before, extracted core | After, extracted core | After, schematic | Runs in CI | CI, CPU-minutes at this load |
|---|---|---|---|---|---|---|
| function | 150 ns, LO 0 dBm at 2.44 GHz, RF -40 dBm 20 MHz above | 76 s | 88 s | 49 s | 5 | 7.3 |
| conversion | 150 ns at 0 and +6 dBm LO, 100 ns of strong RF, 60 ns with en low | 284 s | 317 s | 196 s | 5 | 26.4 |
| overdrive | +6 dBm LO at 2.40 and at 2.48 GHz, 210 ns each with the RF stepped from -8 to -4 to 0 dBm |  | 251 s (447 s with 260 ns) | 345 s with 260 ns | 5 | 20.9 |
| fall | 0 dBm RF from the operating point, falling in 10 ns at 70 ns, 170 ns a run: to -8 dBm at +6 and at 0 dBm LO (2.40 GHz), to -40 dBm at +6 dBm LO (2.48 GHz) |  | 491 s |  | 5 | 19.8 |
| quadrature | 150 ns at each of 2.40, 2.44 and 2.48 GHz | 228 s | 245 s | 147 s | 5 | 20.4 |
| offset | 54 ns with the RF idle | 30 s | 30 s |  | 21 (20 seeds) | 10.4 |
| supply | 75 ns running and 75 ns with en low | 56 s | 69 s | 42 s | 1 | 1.2 |
| startup | 100 ns and 10 us supply ramps, en edges, four supply dips and a 125 mV step, 1 ns steps | 51 s | 93 s | 65 s | 10 (5 for the fault) | 15.5 |
| compression | 70 ns at each of -40, -16, -12 and -8 dBm | 168 s | 180 s | 106 s | 5 | 15.0 |
| flicker | 10 ns and two LO cycles, then .noise at 64 frozen LO phases, open and bridged, each point from a transient | 235 s | 266 s (347 s with gmin stepping) | 281 s with gmin stepping | 10 (5 seeds at slow_hot) | 44.3 |
| model | block runs with the LO off and 62 switching points, 100 ns of the quads switched with a test current, 100 ns of the transistors at 0 dBm LO, then the model at 0 and +6 dBm LO | 106 s | 128 s (126 s with DC sweeps) |  | 10 (5 for the fault) | 21.3 |
| conversion (mixer_core.toml) | 55 ns at each of 0 and +6 dBm LO and with en low | 80 s | 91 s |  | 5 | 7.6 |
| ptat_ref | block bench: ramps, en edges and load steps | 20 s | 25 s |  | 0 |  |
| undervoltage | block bench: the supply swept down to 1.6 V and back in 20 us each way |  | 24 s |  | 0 |  |
| lo_ppf | block bench: the filter into both quads, not run again | | | | 0 | |
| rf_gm | block bench: both transconductors into the quads, not run again | | | | 0 | |

The CI column adds up to about 190 CPU-minutes at this load, before the
unit and layout tests and the checks of DRC, LVS and extraction. Each offset
seed needs the 50 ns of settling that the specification allows before its
window of ten LO periods. On the extracted core a bench costs more than on
the schematic, because the extraction gives each rppd body a net of its own
and adds the core's 40 dummies. The block benches are for `signoff sim`
only, and no row uses them.

## The Verilog-A model

`model/iqmixer.va` is a behavioural model of the whole mixer for the receive
channel's design and for the records too long for the transistors. It holds a
transconductor with a third-order term, a tanh switching function of the LO at
the quad bases, the loads as R and C, I/Q gain and phase imbalance through the
LO at each quad, the output offset, and white and flicker noise across each
output pair. OpenVAF compiles it, and it uses only continuous-time functions,
so its Q LO is made with ddt and is in quadrature at 2.44 GHz alone.

The model bench (`meas/model.py`) fits it at each corner from block runs of
the transistors with the core extracted. With the LO off and the quad bases
held by DC sources, it takes the operating point, 31 points of each quad's
switching curve (the p base moved from -0.3 to 0.3 V with 50 uA across the
emitters) for the tanh, and AC runs of the rf pins, the transconductors' drain
currents and the output pairs. These block runs find each operating point as
the flicker bench does, by a transient from zero with the dummies left out
and the npn13G2 self-heating off, because DC sweeps from gmin stepping ran
into NaN at slow_hot and fast_hot and once returned a point with both outputs
equal at fast_cold. A switching point that fails is solved again with 5 ns
and then 2 ns steps. A 100 ns run with the LO at 0 dBm and a test
current at the quad emitters then gives the LO at the bases and the share of
the RF current that reaches the loads. The bench compiles the model, runs it
in the conversion fixture and prints its gain against that of a 100 ns run of
the transistors, which the row model_gain holds within 0.5 dB. A fit outside
its physical bounds, a failed compile or a failed run stops the bench. The
first fit missed by 0.65 dB, and doc/design_notes.rst says why.

The make targets above fit the rest. `make iip3` adds the transconductor's
third-order term from a sweep of one tone with the LO off. `make datasheet`
fits the fall of the gain with LO power to the transistors at +6 dBm LO, and
`make noise-spectrum` fits the noise to the flicker bench's estimate. The
planted fault `tests/faults/coupling_cap_tenth.patch` draws the RF coupling
capacitors a tenth of their size. The model's gain then falls to 6.83 dB
at typical in the fault run of CI (commit b3f9bc5, 6.47 to 7.05 dB over the
corners), and the own row model_gain_min
(the model's gain at least 8 dB at every corner) catches it.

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
row to row. The two quads sit side by side, 44.56 um apart centre to centre,
with a vss shield from Metal1 to Metal4 between them, and the LO of each quad
enters from below at its own centre line. Above each quad, in a ring of its
own, sit the path's two clamp devices, abutting, the second turned by 180
degrees, so that each is placed alike against the output tracks between
them. The core is 86.38 by 127.06 um.

Each load is ten strips of rppd, 3 um wide and 69.2 um long. The outer two are
dummies with both ends on vdd. The inner eight are wired ABBAABBA, so that
each resistor is four strips in parallel (the 12 um of the schematic) and both
share one centroid. LVS merges the parallel strips and instances and drops the
shorted dummies. The script reads the loads' width and length from
circuits/load.spice and every position from the generated cells and the sizes,
so a load of another length draws and passes LVS unchanged (doc/design_notes.rst,
"A load length the script did not know").

| Pin | Layer | Place |
|---|---|---|
| vdd | Metal3 | rail over the top ends of both loads |
| vss | Metal4 | foot of the shield between the quads, joined to every substrate ring |
| ei_p, ei_n, loi_p, loi_n | Metal4 | bottom edge, under the I quad |
| eq_p, eq_n, loq_p, loq_n | Metal4 | bottom edge, under the Q quad |
| i_p, i_n, q_p, q_n | Metal3 | left ends of the output tracks between each quad and its load |

Every wire that carries DC is sized for the largest current that any bench
draws through it, against the kit's limits for 11 years at 105 C ("SG13G2
Process Specification", section 2.15, Maximum Current Densities): 1 mA per um
of Metal1, 2 mA per um of Metal2 to Metal4, 0.4 mA per via cut. The overdrive
bench draws the most, up to 4.06 mA from vdd at fast_hot (the CI run in
the results above), and the script sizes each net for a current above the
largest it carries, writes each current once and derives each width from it:

| Net | Sized for | Layer | Drawn | Least the limit allows |
|---|---|---|---|---|
| vdd pin and rail | 4.5 mA | Metal3 | 2.25 um | 2.25 um |
| vdd from the rail to each load's strip heads | 0.625 mA a strip | Via2 | 2 cuts | 2 cuts |
| i_p, i_n, q_p, q_n output tracks | 2.5 mA | Metal3 | 1.25 um | 1.25 um |
| collector straps | 2.5 mA | Metal4 | 1.25 um, 9 Via3 cuts | 1.25 um, 7 cuts |
| collector row tracks | 0.625 mA | Metal3 | 0.32 um | 0.32 um |
| load strip taps | 0.625 mA | Metal2 | 0.32 um | 0.32 um |
| collector stubs of each device | 0.625 mA | Metal2 | 0.70 um (for its cuts) | 0.32 um |
| ei_p, ei_n, eq_p, eq_n emitter straps | 2.0 mA | Metal4 | 1.0 um | 1.0 um |
| emitter row tracks | 0.5 mA | Metal3 | 0.25 um | 0.25 um |
| clamp collector-base bar | 0.6 mA | Metal1 | 0.60 um | 0.60 um |
| clamp landing | 0.6 mA | Metal2 | 0.30 um | 0.30 um |

`make layout-test` (part of `make test`) reads the GDS with KLayout
(tests/layout_checks.py, with the nets traced by tests/layout_nets.py) and
asserts what the script claims: two quads of four switches of four instances,
equal centroids of the four switches of each quad and of the two resistors of
each load to a grid step, every row and column of a quad holding each switch
once, every frame position a dummy with its rows alternating in orientation,
every npn13G2 with shorted terminals on vss alone, the clamps across each
output pair placed alike, and every width and cut count of the table above
against the limit for its current. tests/layout_mutants.py then draws each
deliberate layout bug of tests/layout_bugs in a copy (each switch in one
column, a dummy's terminals on ei_p, the vdd rail 0.6 um wide) and requires
the test that names it to fail.

`signoff run signoff/mixer_core.toml` holds the drawn core to zero DRC
errors in the kit's deck, an LVS match and its extraction (capacitance only),
and runs its vce row on the bench `benches/core/conversion.sp`: the whole
mixer around the extracted core, at 0 and +6 dBm LO and with en low. The
planted fault `tests/faults/collector_on_wrong_load.patch` lands the n
collector strap of each quad on the p output track, and LVS catches it.

The wiring capacitance below comes from Magic's extraction of the layout
(capacitance only), read from the netlist that `signoff sim` simulated in the
flicker bench at typical on 2026-12-22. No coupling was extracted between any
net of the I quad and any net of the Q quad.

| Net pair | p to n | p total | n total | p to vss | n to vss |
|---|---|---|---|---|---|
| loi_p, loi_n (and loq) | 17.90 fF | 28.41 fF | 28.36 fF | 3.19 fF | 3.19 fF |
| ei_p, ei_n (and eq) | 17.55 fF | 31.80 fF | 31.78 fF | 4.01 fF | 4.00 fF |
| i_p, i_n (and q) | 28.21 fF | 46.77 fF | 46.81 fF | 10.32 fF | 10.65 fF |

The figures of the whole mixer around the extracted core are those of the
results table above.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the top level `iqmixer.spice` |
| layout/ | the Magic script of the core, its EXTBlock step and its picture |
| benches/ | ngspice decks of the whole mixer, block benches in `benches/blocks/`, and the model's block runs and decks in `benches/model/` |
| model/ | the Verilog-A model, `iqmixer.va`, which the model bench compiles with OpenVAF |
| meas/ | the measurements (Python, numpy and scipy) |
| tests/ | pytest cases of known answer, with their inputs in `tests/cases/`, the planted faults in `tests/faults/` and deliberate measurement bugs in `tests/mutants/` |
| signoff/ | the configurations, the locked limits and the list of open rows |
| doc/ | the datasheet, design notes, the design review, the crossing runs, the flicker seeds, the pages of the long records and plots; `doc/data/` holds the tables that the long records write for the datasheet's curves |
| crossings/ | configurations of the crossings of the ranges, run by hand and not in CI |

The limits come from the specification and are locked in
`signoff/iqmixer.limits.toml` and `signoff/mixer_core.limits.toml`. The reference paper behind the design is
"2.4-GHz Low-Noise Direct-Conversion Receiver With Deep N-Well Vertical-NPN
BJT Operating Near Cutoff Frequency", IEEE Transactions on Microwave Theory
and Techniques, vol. 59, no. 12, December 2011, sections III-B and III-C.
