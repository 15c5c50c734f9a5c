Design notes
============

Each entry is a failure met while the first cut was built, with what caused
it and how it was fixed. Figures are from the schematic, at typical unless a
corner is named. Where no bench is named they come from earlier versions of
the block benches or from scratch decks run while the blocks were designed,
which are not kept.

Transconductor bias current
---------------------------

The first budget of 0.55 to 0.65 mA per transconductor side gave too little gain for
the gate size we could afford. The sg13_hv NMOS reaches a g_m/I_D of only 8 to
10 at these currents with 160 um of width, so we dropped to 0.5 mA a side and
raised the loads to 1.5 kohm, which keeps the 0.75 V load drop. A sweep of
the pair at typical gave an undegenerated core gain of 14.0 dB at 0.5 mA
against 13.5 dB at 0.6 mA for the same width.

Tail sink in triode
-------------------

With 25 tail units the transconductor drew 0.885 mA instead of 1.0 mA at
typical (rf_gm block bench). Each w=5u l=1u unit sits at 0.28 V, under its
0.31 V saturation voltage, and carries 35 uA instead of the 40 uA of the
reference diode. We went to 28 units. The tail still works in triode, so its
current follows the tail node and it rejects common mode less well. The
double-balanced quad rejects the common mode anyway.

Coupling capacitor undersized
-----------------------------

A 2.4 pF RF coupling capacitor lost 0.76 dB at typical. It was sized from the
0.15 pF intrinsic gate capacitance that the model reports, which leaves out
the overlaps. The gate shows about 0.25 pF with degeneration, so we moved to
52 um by 52 um (4.06 pF), which loses 0.40 to 0.52 dB over the corners.

Polyphase filter nulls
----------------------

With lo_p driving the 0 and 90 degree nodes and lo_n the others, a hand model
with ideal parts gave 1.7 degrees of phase error at typical for nulls at 1.9
and 3.1 GHz, over the 1.5 degrees we allow the filter. The spread of the nulls
that is best over the band and the +21 and -19 percent RC corners is near
2.03 and 2.85 GHz. We placed them at 2.0 and 2.9 GHz to leave room for the
capacitance that layout will add, and the filter's bench reads at most 0.98
degrees at typical and 0.46 degrees at the other corners.

Reference start-up too slow
---------------------------

With PMOS mirror units of w=20u l=2u the reference took 390 to 410 ns to
settle at typical, because the mirror gate carries 18 gates (about 3.5 pF).
Units of w=10u l=1u at the same W/L brought it to 72 to 150 ns at every corner.

A start-up pull-down of w=0.6u l=20u drew 4.9 uA against a sense unit of only
7 uA at slow_cold, leaving the start-up decision thin. A w=0.4u l=40u pull-down
draws 1.6 uA.

Without the start-up device the reference stays dead (73 nA at typical), so
the device is needed.

Whole-circuit start-up over 1 us
--------------------------------

The reference alone settled in 121 ns, but the whole mixer took 1.2 us to
settle after a 100 ns supply ramp at typical (startup bench). The vgb replica
ran at 30 uA and had to charge the four 4 pF RF coupling capacitors, about
18 pC, through the 10 kohm gate-bias resistors. We run the replica at 90 uA
(6 of the 32 pair fingers, with the degeneration and tail resistors scaled by
one third), which brought the start-up to 516 ns at typical.

Replica sink compliance
-----------------------

The sink under the vb_lo replica would have gone into triode at slow_hot if
it were a copy of the tail unit (saturation voltage near 0.4 V). It is a
separate w=40u l=2u mirror, at a cost of 40 uA.

Supply step with uic
--------------------

A supply that steps to its full value at t=0 under uic stops ngspice with
"timestep too small" at 10 ps, on the PMOS mirror gate. Every bench that
starts from zero ramps the supply, and the others start from an operating
point.

False operating point in a frozen-LO run
----------------------------------------

A frozen-LO variant of the transconductor bench settled with vgb at -443 V
and the pair off, and ngspice reported nothing. The flicker bench at first
held each frozen operating point only to the 1.0 mA floor of the running
gate, which a point with one path or the reference dead could still pass. It
now holds each one to the running circuit's supply current from the
transient, and to each path's load drop, both within 5 percent. At typical
the 64 frozen points drew 2.234 to 2.235 mA against 2.236 mA running, and in
five mismatch seeds at slow_hot the frozen points stayed within 0.6 percent
of each seed's running current. The noise runs of an instant find the
operating point of the op run before them bit for bit, which was checked
once at typical by printing a quad device's collector current and a pair
device's drain current after every analysis.

Measurement of tones
--------------------

Projecting the LO onto a tone with ngspice's own integration over its uneven
time steps read 0.08 degrees and 0.013 dB high against a 2 ps reference. The
Python measurements integrate the straight-line interpolant exactly over
windows of whole periods instead.

Transfer signs for the flicker estimate
---------------------------------------

The first flicker bench took each device's sign from a .tf run, and each .tf
costs an operating point. At typical its second round of signs alone held
1024 of them, and the bench took 219 s of CPU, with about 20 minutes of wall
time at slow_hot. ngspice 45 also crashes in .tf when the deck holds a
.nodeset, so those runs had none, and its .sens analysis, which would give
every sign from one operating point, stops on the VBIC bipolars.

The signs now come from the noise runs themselves. For each pair of nets
across a flicker source the deck holds two sign probes, each a 1 ohm resistor
shorted by a 0 V source, whose noise current is copied across the pair and,
with a plus or a minus sign, across both outputs. The difference of the two
probes' output powers is four times the product of the pair's transfer and
the outputs' own, so its sign is the sign of the pair's transfer. The probes
carry no DC and load no node. Once their output sense was set to match the
.tf's, they agreed with the earlier .tf runs on all 320 transfers compared
(16 instants at typical). Every pair is signed without an operating point of
its own, so a device keeps a plus sign only where it has no probe. Such
devices bound their share from above, and the bench stops if together they
could move the corner by more than 0.1 dB.

Held LO negated
---------------

The DC source in series with each quad base was written vhold_X X X_held dc
h, which puts the core's base at the LO net minus h, while h was the LO's
offset from its mean. Over evenly spaced instants the negated LO is the same
set of instants half a cycle on, so the corner did not move and no test saw
it. The source now has its positive end on the core's side, and a test runs
the deck lines and the values together in ngspice and finds each base at the
LO of its instant.

Noise sources of unknown kind
-----------------------------

A noise source was counted as flicker when its name held 1overf, flicker or
1/f, and as white otherwise, so a flicker source of any other name would have
lowered the corner. Each source is now classed from lists of the names that
ngspice prints for PSP 103, VBIC, r3_cmc and the plain resistor. Any other
name stops the bench, and so does a device that lists no sources or whose
sources do not add up to its total. VBIC's total differs from the sum of its
sources by a few parts per million, so the sum is held to 0.1 percent.

White floor and the RF divider
------------------------------

The white floor sums only the white sources of each device, in runs whose RF
coupling capacitors are bridged with 1 F, while the flicker runs stay open.
The bridged runs see the RF source through its 100 ohm per side alone. At
2.44 GHz the LNA's 150 fF and the pins' capacitance divide it down, so the
floor counted the source's noise 2.3 times and the corner read about 12
percent low. The bench now measures the power gain from the source to each
transconductor's differential gate with AC runs at 8 of the instants, at the
LO with the coupling open and at the floor's frequencies with it bridged, and
scales the source resistors' share of the floor by the ratio. At typical the
ratio is 0.437 (0.420 against 0.961), the floor at each output fell from
21.44 to 20.24 nV/rtHz, and the corner rose from 0.48 to 0.54 kHz (flicker
bench, schematic). The ratio is taken at the LO alone. The sidebands of the
LO's third harmonic see a smaller divider still, so the floor can still be a
little high. By our estimate from the third harmonic's share in a
hard-switched quad that is under 1 percent of the floor at typical, and it
is not corrected.

Cost of the flicker bench
-------------------------

Apart from its signs, the bench settled its transient for 50 ns, though the
LO at the bases is steady within 5 ns and the supply current within 0.1
percent after 10 ns. It now settles for 10 ns. The noise runs write binary
raw files, and the floor runs use the operating points of the flicker runs,
since the bridges carry no DC. At slow_hot the Newton iteration from the
nodesets failed at every frozen point, and ngspice fell back on dynamic gmin
stepping, about 310 iterations a point. Gmin steps of 3 instead of 10, taken
straight away in the decks above 50 C, found the same points in about 140
iterations. At typical and in the cold corners the Newton iteration mostly
converges, so those decks keep it and take only the smaller gmin steps. The
bench now takes 50 s of CPU at typical against 219 s before, and 76 s at
slow_hot against 275 s with the new signs and the old stepping (each from
/usr/bin/time around signoff sim of the flicker bench, schematic). Its rows,
five corners and five mismatch seeds at slow_hot, add up to about 11
CPU-minutes a CI run, where the landed bench took 71.

Simulator notes inside result lines
-----------------------------------

With ngspice's standard output and error in one file, a "Note:" line landed
in the middle of a printed transfer value and the flicker bench stopped on a
garbled number. The bench now keeps the two streams apart and reads result
lines with a strict number pattern.

Quads overstressed at power-up and on the en edges
--------------------------------------------------

vb_lo first came from a replica of the loads, 0.84 V below vdd, through a
follower with 40 uA of pull-up. Every npn13G2 probed in the startup bench's
transients read 2.37 to 2.62 V collector-emitter after the 100 ns supply ramp,
1.58 V on the 10 us ramp and 1.51 V on the en rising edge, while the
steady-state figure was 0.95 V. The collectors reach vdd through the loads at
once, while vb_lo lagged vdd by about 250 ns behind 8 pF of LO coupling, and
whenever the pair carried little current the fixed 0.84 V put the emitters far
below the collectors.

We now take vb_lo from the collectors themselves. Four 100 kohm resistors sense
the common mode of the outputs, the level shift's 4 uA through them puts the
sense node 0.1 V below it, and the follower copies that node to vb_lo. The
bases then follow the collectors in every state. On its own this still left
the supply ramp, where the reference is not yet running.

Two pull-ups that followed did not work. A pull-up on vb_lo gated by the
start-up sense node stayed off through the 100 ns ramp, because its own gate
capacitance and the mirror's drain dragged sense up with vdd, and the quads
still saw 2.5 V (startup transient at typical, scratch deck). Gated by a node
that is held at zero by a capacitor, the same pull-up behind the 2 kohm feed
resistors turned on only above the PMOS threshold and lagged the ramp by
0.8 V, which gave 1.25 to 1.51 V over the corners. The fix is the hold node:
it starts at zero on 1 pF, is charged by two mirror units once the loop runs,
and gates W/L=100 pull-ups placed directly on the LO feed nodes in lo_ppf.
The worst collector-emitter peak over both ramps and both en edges is now
1.17 V at slow_cold, during the 100 ns ramp (scratch deck with every npn13G2
saved, five corners).

Start-up slowed by the quieter reference
----------------------------------------

With the mirror degeneration, the larger core pair and a 2 pF hold capacitor,
start-up after the 100 ns ramp took 809 ns at typical and 886 ns at slow_cold
against the 1000 ns limit (startup bench, schematic). The hold capacitor
released the LO feed late and the loop left its start-up state at a fifth of
its current. A 1 pF hold capacitor charged by two units, a start-up device of
L=2u and a sense pull-down that releases at about a third of the loop current
brought it to 591 ns at typical and 742 ns at slow_cold.

Reference flicker at the outputs
--------------------------------

The reference's own 1/f noise is common mode at the outputs and turns
differential through the output offset. With the LO idle, .noise of the whole
mixer read 17.8 uV/rtHz at 100 Hz on one output at typical and 20.1 uV/rtHz at
slow_hot, 96 percent of it from the four devices of the delta-VBE core. Three
changes took it to 4.16 and 4.57 uV/rtHz (scratch .noise deck, schematic):
20 kohm in the source of every PMOS on the mirror gate, the core's NMOS pair
at 20u/4u, and a 1:24 core (eight Nx=3 instances) for 83 mV of delta-VBE. The
MOS tail sink and its diode went too, replaced by a 120 ohm tail resistor
that the replica mirrors.

Layout of the core
------------------

The first GDS of the core failed the kit's DRC deck in two places. Magic's
psubdiffcont painted straight to the edge of the substrate rings put the
contacts 0.07 um short of their Activ and pSD enclosure (Cnt.c, Cnt.g2), so
the rings are now painted as diffusion with the contacts 0.15 um inside.
EXTBlock drawn over each rppd strip on its own left 0.12 um between strips,
under the 0.31 um that EXTB.b asks, so one block now covers the whole array of
strips of each load.

Magic extracts each rppd body as a net of its own, which carries the body's
capacitance to the substrate (about 21 fF a strip). The extracted netlist
keeps these nets, and LVS leaves them out.

Operating point of the whole mixer at typical
---------------------------------------------

With the core extracted, the conversion bench stopped at typical with "Transient
op failed, timestep too small", after gmin and source stepping had both failed
on the self-heating node of a reference npn13G2, while the other four corners
and the schematic core converged. The extracted core adds 40 dummy npn13G2
that carry no current, and the kit's VBIC model reports a NaN in its
temperature limiting at such points. A shunt of 1 Tohm from every node
(rshunt=1e12 in both configurations' simulator options) lets the operating
point converge at every corner. It leaks at most 2.6 pA a node and adds no
noise that the flicker bench can see.

signoff's labels for a drawn cell
---------------------------------

In a configuration of kind models, signoff prints each row as "met on the
schematic" and writes "schematic" in the netlist column of spec/values.csv
even where mixer_core is simulated from its extraction, which its run folders'
cells.spice and its summary line ("Schematic of ptat_ref, lo_ppf, rf_gm") show.
The project's documents therefore take the netlist of a run from cells.spice
(meas/netlist.py, netlist_kind), and every figure from these configurations
is of the whole mixer around the extracted core.

Model gain against the transistors
----------------------------------

The first fit of the model gave 9.88 dB at typical against the transistors'
10.53 dB, 0.65 dB apart. The share alpha of the RF current that reaches the
loads came from a test current injected at the quad emitters, and part of that
current flows into the transconductors' drains (their capacitance at
2.46 GHz), while the transconductance, read at the drain terminals, already
leaves it out. The drain loss was counted twice. The switching run now saves
the drain currents, and alpha is taken against the current that leaves the
quad emitters, the test current less the drains' share. The error fell to
0.11 dB.

Of what was left, 0.08 dB came from the model's own run. At 0 dBm LO the
model's tanh switches in a few ps, and steps of 10 ps lose part of the
fundamental. The model's decks now step at 2 ps, within 0.005 dB of the
equation (tests/test_model.py), and the error at typical is 0.03 dB.

IIP3 of the model against the transistors
-----------------------------------------

``make iip3`` gives the model an IIP3 about 4 dB above the transistors' at
typical (0.65 against -3.58 dBm at -30 dBm per tone, doc/iip3.rst), since
the model's only third-order term is the transconductor's, fitted with the LO
off. Three scratch runs at typical on the extracted core, at -25 dBm per
tone, looked for the rest, and none of them found it.

- With the LO running, the transconductors' drain currents carry their
  products 49.8 dB below the tones, against 51.3 dB with the LO off. That is
  1.5 dB more, where the output holds its products 43.4 dB below the tones.
- The quads' own compression, with a single test current at the emitters up
  to 560 uA and the LO running, amounts to products 56 dB below the tones at
  this level, and their DC transfer to the outputs is linear to -101 dB.
- The drain currents at the other frequencies that fold onto the 10 MHz
  product (2.43 GHz, and 7.31 and 7.33 GHz through the third LO harmonic)
  add at most 2.3 dB.

The two tones beat at 5 MHz, and with it the output common mode moves by
2.9 mV and the emitters' by 1.2 mV. A single tone has no beat, so a product
made through that common mode would show in neither sweep. The model has no
such path. The datasheet quotes the transistors' IIP3 at typical, and the
model's IIP3 at the other corners with this margin stated.

Gain against LO power in the model
----------------------------------

The transistors' gain falls by 0.15 dB from 0 to +6 dBm LO at typical, while
a tanh of the LO at the bases can only rise (by 0.10 dB there). The quads
alone do rise with the LO. With a test current at their emitters their
conversion grows by 0.10 dB from 0 to +6 dBm, so the fall is elsewhere. A
scratch run at typical with the drain currents sensed found it in the
transconductors. The LO at +6 dBm swings the quad emitters, which are the
drains, by 125 mV at twice the LO against 66 mV at 0 dBm, and the
transconductance at the rf pins falls from 4.32 to 4.22 mS. The model lumps
this into its switching function, tanh(v_b / v_s) / (1 + (v_b / v_c)^2),
with v_c fitted at each corner to the transistors' gain at 0 and +6 dBm LO
(2.68 V at typical). The model bench now runs the transistors at both LO
levels.

Switching fit under mismatch
----------------------------

The first full run of ``make noise-spectrum`` failed in 10 of its 15 seeded
runs, in the model's block fit, with tanh missing the switching curve by 5.5
to 15.2 percent of its swing. Mismatch leaves a DC difference between a quad's
two bases, up to 32 mV in those seeds (fast_hot, seed 1, I path), which moves
the curve sideways, and the fit had no shift. It now fits a shift of up to
0.1 V beside v_s, and every seed fits within 0.83 percent under the same
5 percent bound. The nominal runs give the same figures as before. The model
itself has no LO offset, so the shift stays out of its switching. Its noise,
which is what those runs read, does not depend on it.

Quads above 1.4 V under strong RF
---------------------------------

With +6 dBm LO and the RF 20 MHz above it, the collector-emitter peak crossed
1.4 V at about -7.7 dBm of RF. Our first overdrive runs (extracted core,
fast_cold, LO at 2.40 GHz, 20 ns of settling) read 1.386, 1.532 and 1.764 V
at -8, -4 and 0 dBm, and 1.383, 1.527 and 1.755 V with the LO at 2.48 GHz.
Three things add up there. The transconductors rectify the RF in their tail
resistor, so the supply current grows from 2.36 to 3.44 mA and the load drop
with it. The bases follow the falling common mode down. And a collector that
the RF steers fully rises by nearly the whole drop above the common mode.

We tried these on the extracted core of the time at fast_cold, 0 dBm of RF,
LO at 2.40 GHz, with the clamp devices added at the top level:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Peak collector-emitter
   * - Level shift 0.1 V cut to 0.03 V, no clamp
     - 1.698 V
   * - One diode-connected npn13G2 each way across each output pair, shift 0.1 V
     - 1.367 V
   * - The clamp and a 0.03 V shift
     - 1.248 V (fast_hot 1.119 V, slow_cold 1.228 V)
   * - Two clamp devices each way and a 0.03 V shift
     - 1.236 V

The shift alone is not enough, and the clamp alone leaves 33 mV of margin.
The clamp and a small shift together leave more than 70 mV, and a second
clamp device buys only 12 mV more. A tail that holds its current was not
needed, so the transconductors keep their resistor tail and its headroom. The
clamp sits in the load cell, one device each way, and counts in the npn_count
rows (85).

The first shift we kept was 2 uA through the old 100 kohm sense resistors. A
170 ns run on the schematic then showed that 20 ns of settling was not
enough. The peak over 20 to 70 ns read 1.280 V and over 70 to 170 ns 1.304 V,
because the bases took about 100 ns to come down with the common mode. The
follower's gate (lg, about 0.5 pF of the 160 um PMOS) was slewed by the 2 uA
of the level shift alone. With 4 uA through four 30 kohm sense resistors the
shift is still 0.03 V, the level shifter matches the follower at a tenth of
its current again, and the bases settle within 45 ns of the operating point
and within 30 ns of a step in RF level (1.323 V at 0 dBm, schematic). The
sense resistors now shunt the loads by 0.42 dB instead of 0.13 dB. The
overdrive bench steps the RF from -8 to -4 to 0 dBm in one run for each LO
frequency, with 50 ns of settling first and 30 ns after each step.

Supply dips
-----------

With en following vdd, a dip from 2.625 V to 1.5 V for 1 us with a 100 ns
return put 1.538 V across a quad at fast_cold, and a dip to 1.9 V with a
20 ns return 1.450 V (new startup bench, extracted core, LO idle). Returns in
150 and 300 ns read 1.295 and 1.001 V. Through the dip hold stayed set,
because only en could clear it, so the LO feed pull-ups stayed off while the
collectors followed vdd back up. An undervoltage detector in ptat_ref now
clears hold when the supply falls under about 2.1 V. The same runs read 0.835
to 0.926 V on the schematic, and the worst peak of the whole startup bench at
fast_cold is 0.982 V with the extracted core.

The divider of the first working detector sat across the supply whatever en
did, so with en low the reference's supply current rose from 0.01 to 10.5 uA
(ptat_ref block bench at fast_slowpass_hot_high, idd_off_ua). An NMOS switch
on en now opens the divider's foot, and a PMOS on en holds the comparator's
output high while its tail is off, so that no inverter input floats. The
block bench at typical then read 0.00075 uA with en low, and the startup
bench 0.015 to 0.03 uA at every corner.

The first detector compared the core's VBE (e1) with a divider at k = 0.61
less 10 uA of PTAT sink through its Thevenin resistance. It never tripped on
a 20 us sweep down to 1.6 V at typical, slow_cold or fast_hot. The reference
loses current below about 2.1 V (the sink carried 9.1 uA at 2.05 V and
3.5 uA at 1.6 V at typical), so the sink's drop shrank faster than the
divider's share of the supply, and the divider's tap stayed near 0.8 V, above
e1. With k = 0.44 and a 4 uA sink the tap sits under e1 even when the sink
has lost most of its current, and the trip points are those of the
undervoltage block bench in doc/crossings.rst and the datasheet.

Operating points that ran into NaN
----------------------------------

With the undervoltage detector and the new sense network in the reference,
the flicker bench at typical (signoff sim, no mismatch) stopped being a
two-minute run. At some frozen instants Newton's first iteration from the
nodesets drove the reference's diode xq1 into NaN ("The temperature limiting
function received NaN", VBIC self-heating), gmin stepping then started from
NaN and failed, source stepping failed, and each such point took about a
minute before the frozen state came out empty. A deck of instant 25 alone
failed in 43 s with itl1=1000 and with the detector's nodesets left out, and
found the point in 0.6 s with noopiter, which skips that first iteration and
goes straight to gmin stepping. The bench had done so above 50 C already; it
now does at every temperature. The offset bench hit the same NaN from zero in
two seeds of 20 at typical (seeds 5 and 19, "Transient op failed, timestep
too small"), and with noopiter seed 5 ran to the same kind of point as the
others (offset 0.14 and 8.5 mV, 2.28 mA). The supply bench then failed the
same way at typical, and ran when the divider's resistors were made ideal,
when the clamps were left out, and with noopiter: which first iteration
diverges is a matter of chance, not of one device. So the fixture that
every bench of the whole mixer includes now skips that iteration, and the
supply bench then ran at all five corners. Two frozen instants of the flicker
bench at typical still failed with gmin steps of 3 from the nodesets and
passed with steps of 10, so the flicker bench solves any instant that failed
once more with steps of 10, in a deck of its own, and prints how many it
retried. All these measurements still require a running circuit in every
path, so a point found in a dead state would stop them.

A load length the script did not know
-------------------------------------

Changing the load length from 69.2 to 67.2 um in circuits/load.spice alone
broke LVS, because the script had the length typed in and the pad, ring and
strip positions typed in beside it. The script now reads the loads' width
and length from circuits/load.spice and places everything from the generated
cells' bounding boxes. On a copy of the project with the loads at 67.2 um,
``make layout`` and ``signoff run signoff/mixer_core.toml --only drc,lvs``
gave no DRC error and an LVS match: on 2026-12-22, on a copy of commit
4637fda with this change's circuits and script, signoff printed "PASS lvs
2 of 2 items passed" and "PASS drc 1 of 1 items passed" for a core of
10802 um2, and SIGNOFF PARTIAL, as --only leaves the other checks out.

Slow supply ramps
-----------------

A 1 ms supply ramp stopped ngspice with "Timestep too small" between 0.3
and 0.5 ms, where the reference wakes up and the quads start to conduct.
Neither more iterations a time point nor a larger gmin moved the stop;
backward Euler (maxord=1) got the 100 us ramp through, and with
itl4=100 as well both ramps passed at every corner. The attempts, the
settings and every corner's figures are in doc/slow_ramps.rst, which
``make slow-ramps`` writes.

Offset seeds that draw other values
-----------------------------------

The offset rows hold 20 fixed mismatch seeds at typical. Each device that
this circuit gained (the output clamps, the detector and its en switches)
moved the kit's draws of every later device, so the same seeds are new
samples. On 2026-12-22 (signoff sim of the offset bench, 20 seeds, typical,
extracted core) the landed circuit read 13.1 mV (I) and 11.9 mV (Q) at mean
and 3 sigma, the circuit with clamps and detector 17.3 and 12.1 mV, and with
the detector's en switches 11.6 and 16.2 mV. No single seed of the first run
stays near its value in the next. Twenty seeds fix a standard deviation to
about 16 percent, so each of these moves lies within two standard errors of
sampling alone; we read them as sampling and not as a design change, and the
rows keep their 20 seeds.

Frozen points and block runs at the hot corners
-----------------------------------------------

The CI run of commit f9c6593 (clean clone, 2026-12-22) failed the flicker
bench at slow_hot and fast_hot and the model bench at slow_hot, fast_hot and
fast_cold. At slow_hot 53 of 64 frozen points failed both gmin steps of 3
and of 10, in every mismatch seed too, and the model's block runs lost their
operating point. Runs of the slow_hot frozen points alone (64 operating
points a deck, from that run's netlists) found the cause:

- gmin steps of 2, 3, 5 and 10, gmin of 1e-10 and 1e-11, itl1=1000,
  gshunt, pivrel and the first Newton iteration left on converged 3 to 26
  points of 64, and source stepping none (a singular matrix at the zero-bias
  dummies);
- without the output clamps, or without the dummies, 5 to 10 points;
- with the npn13G2 self-heating off everywhere, 36 points;
- without the undervoltage detector, 64 points in 12 s, without only the
  switch from its output to hold, 63 of 63, and without the LO feed
  pull-ups, 64 in 13 s.

So during gmin stepping the detector trips, hold falls, and the pull-ups
drive the LO feed and the quad bases to vdd, where the solution runs into
NaN. The circuit is right: the detector holds its state in every transient
bench at every corner. The frozen points and the block runs now come from a
transient of 1.5 us from zero (ngspice's optran), which found all 64 points
at slow_hot and fast_hot and the same supply current as gmin stepping to 5
ppm where both converged. It then stopped on a singular matrix at the
dummies in 8 of 336 solves at typical and ran into the VBIC thermal NaN in
about one solve in ten at 85 C with mismatch, so those decks leave out the
instances whose terminals all sit on one net, turn off the npn13G2
self-heating, and add 100 pS across each junction. A point that still fails
is solved again with finer steps. The 1 F bridges of the white-floor runs
cannot be charged by a transient, so each became a DC source holding the
flicker run's voltage across its coupling capacitor, in series with a
noiseless resistor. The switching curve, which a DC sweep had given, is now
31 operating points a quad, and the DC sweep's point with both outputs equal
at fast_cold, which had failed the tanh fit by 18 percent, is gone with it.

Quads above 1.4 V when strong RF falls
--------------------------------------

When a 0 dBm RF signal falls, the current that the transconductors rectify
falls with it, and the collectors' common mode jumps up by 0.3 to 0.5 V
within about 10 ns. The follower that makes vb_lo sinks hard but pulls up on
its 40 uA alone, about 3 V/us into the 14 pF of the LO feed, so the bases
stayed up to 0.4 V behind the collectors for tens of nanoseconds. The fall
bench (signoff sim at slow_cold, extracted core, before the repair) read
1.637, 1.624 and 1.501 V for its three falls. Raising the follower's bias
would have taken about 0.6 mA of standing current for the slope needed, and
the 2 kohm feeds into the 4 pF coupling capacitors add about 10 ns of lag
of their own.

We added a comparator in ptat_ref that watches the sensed collector common
mode (cm) against the feed's own common mode (feed_cm, two 20 kohm resistors
across the feed nodes) and, once cm is about 20 mV higher, pulls the feed
nodes up directly through two small PMOS devices, bypassing the feed
resistors. The threshold keeps the pull-ups off at rest. These scratch runs
(the fall from 0 dBm to -8 dBm at 70 ns, the transconductors, reference and
filter as schematics, the core extracted, slow_cold) led to the final sizes:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Peak collector-emitter after the fall
   * - 20 uA tail, 1:4 pair, 20 um pull-ups, +6 dBm LO
     - 1.624 to 1.636 V; cm lagged the collectors by 0.19 V (7.5 kohm into 0.5 pF), then the feed overshot by 0.2 V
   * - 40 to 80 uA tail, 1:2 pair, 6 um pull-ups, 13 fF on cm, +6 dBm LO
     - 1.437 to 1.468 V, no overshoot
   * - and 0.25 pF across each sense resistor, every corner, three falls
     - 1.29 to 1.44 V; 1.437 V at slow_cold and 1.405 V at fast_cold, both at 0 dBm LO, which the comparator's 20 um by 1 um pair slowed by kicking feed_cm
   * - 0.5 pF across each sense resistor, pair of 0.5 um length, 0 dBm LO
     - 1.348 to 1.392 V over pair sizes of 10:20 to 20:30 um; at 1:1.5 the pull-ups conducted at rest, and a clamp that held boost near the pull-ups' threshold left them on as well

The 20:35 um pair with 0.5 um length, an 80 uA tail, 6 um pull-ups and
0.5 pF across each sense resistor went into the circuit. In the CI run of
commit caa020f the fall bench read 1.319 V at typical and 1.376 V at
slow_cold, the worst corner, and 8 mismatch seeds at slow_cold read 1.367 to
1.383 V (signoff sim). A falling common mode is still left to the follower,
since the bases behind a falling collector only lower the collector-emitter
voltage. The gain at typical read 10.19 dB in that run against 10.33 dB in
the CI run of commit 2fd612b, before the repair; which of its parts lowered
it was not isolated.

With the comparator in, the fall bench's operating point failed at
fast_hot: gmin stepping ran a VBIC thermal node into NaN, and source
stepping and the transient that followed started from it. A short deck of
the operating point alone failed at fast_hot in the plain run and in 5 of 6
mismatch seeds, and in 5 or 6 of 6 seeds with the comparator's tail, its
pull-ups or its sense capacitors left out, so no one part of it was the
trigger. The circuit before the repair failed in 3 of the same 6 seeds. gmin
factors of 2, 3 and 5 failed 4, 6 and 7 of 7 runs. A transient from zero
with no stepping (optran 0 0 0 20n 1.5u 0), the way the circuit powers up,
found all 7, so both configurations now set it in their init for every
bench.

The undervoltage detector had been the only thing that lifted the bases
through a supply dip, and the planted fault that swapped its divider's legs
failed the vce_startup row. With the boost in place the startup bench with
that fault read 0.896 to 1.088 V at all five corners (signoff sim on a
patched copy), because the comparator lifts the feed on the returning
supply as well. That fault no longer catches anything, so the planted fault
now gates the W/L=100 feed pull-ups by boost instead of hold, and the 100 ns
supply ramp catches it with 2.22 to 2.37 V (typical, slow_cold, fast_cold).

The fall with mismatch at the crossing slow_fastpass_cold_low
--------------------------------------------------------------

At the crossing slow_fastpass_cold_low (slow MOS and npn13G2, fast rppd
and cap_cmim, 2.375 V, -20 C) one of 8 mismatch seeds of the fall bench
passes 1.4 V, so the feed boost does not hold at 3 sigma there; the seeds'
figures are in doc/crossings.rst. The cause was not analysed and no fix has
been tried; the row vce_fall_crossing in signoff/pending holds it open.
