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
and the pair off, and ngspice reported nothing. The flicker bench therefore
reads the supply current at every frozen operating point and refuses to go on
unless the mixer is running.

Measurement of tones
--------------------

Projecting the LO onto a tone with ngspice's own integration over its uneven
time steps read 0.08 degrees and 0.013 dB high against a 2 ps reference. The
Python measurements integrate the straight-line interpolant exactly over
windows of whole periods instead.

Transfer signs for the flicker estimate
---------------------------------------

ngspice 45 crashes (segmentation fault) in a .tf analysis when the deck holds
a .nodeset, and its .sens analysis stops on the VBIC bipolars. The sign runs
of the flicker bench therefore carry no .nodeset, and the bench reads the
supply current at every frozen operating point to show that the reference
came up. Each .tf costs an operating point, about 0.23 s, so signs are taken
only for the devices that carry 99 percent of the unsigned flicker (at
typical, the four transconductor pair devices). The rest keep a plus sign,
which bounds their share from above, and the bench prints that share.

Simulator notes inside result lines
-----------------------------------

With ngspice's standard output and error in one file, a "Note:" line landed
in the middle of a printed transfer value and the flicker bench stopped on a
garbled number. The bench now keeps the two streams apart and reads result
lines with a strict number pattern.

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
