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

RESULTS_TABLE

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

The tests, exactly as CI runs them (the pytest cases of the measurements, then
`signoff run` on `signoff/iqmixer.toml` at every corner, then the open rows):

    make test

Both commands create `build/venv` and install the Python packages of
`requirements.txt` into it first. On a fresh machine, `bash .ci/run` also
installs the system packages (make, python3-venv) and then runs `make test`.
One bench at one corner, while designing: `make sim BENCH=offset CORNER=slow_hot`.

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

CPU_TABLE

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the top level `iqmixer.spice` |
| benches/ | ngspice decks of the whole mixer, and block benches in `benches/blocks/` |
| meas/ | the measurements (Python, numpy and scipy) |
| tests/ | pytest cases of known answer, with their inputs in `tests/cases/` |
| signoff/ | the configuration, the locked limits and the list of open rows |
| doc/ | design notes, the design review and plots |

The limits come from the specification and are locked in
`signoff/iqmixer.limits.toml`. The reference paper behind the design is
"2.4-GHz Low-Noise Direct-Conversion Receiver With Deep N-Well Vertical-NPN
BJT Operating Near Cutoff Frequency", IEEE Transactions on Microwave Theory
and Techniques, vol. 59, no. 12, December 2011, sections III-B and III-C.
