# dome-ladder

dome-ladder is a wideband, inductorless, double-balanced downconversion mixer
IP for SKY130 at 1.8 V. It ports the transconductance-tuning (TCT) ladder
mixer from a 180 nm, 1.2 V process to the kit's 1.8 V devices. An NMOS RF
source-coupled pair sits on a TCT sub-tail whose current is a fixed multiple
(20) of the reference current at pin iref. An NMOS switching quad commutates
the pair's currents into resistive loads, driven by a self-biased CMOS LO
buffer that is AC-coupled to the quad gates. A common-source IF pair,
degenerated and loaded by like poly resistors, drives the 1 kohm and 0.5 pF
differential IF load. There is no inductor, and the whole mixer is
hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1.
The core (sub-tail, RF pair, quad and IF pair) is drawn in Magic from the
kit's device generators, and sign-off simulates it from its extracted
netlist.

## 1. Block diagram

The top cell dome_ladder wires five leaf cells and holds the estimated wire
loads between them.

```
          iref
           |
      +---------+ vtail vgrf vglo vgif
      | dl_bias |-----------------------------------+
      +---------+                                   |
rfp o--+-------------+ gp,gn  +---------------------+--------+
rfn o--| dl_rf_input |------->| dl_core                      |--o ifp
       +-------------+        |  sub-tail, RF pair, quad,    |--o ifn   (1k || 0.5p)
lop o--+--------------+lbp,lbn|  IF pair                     |
lon o--| dl_lo_buffer |------>|                              |
       +--------------+       +------------------------------+
          xop=fbp, xon=fbn      qp,qn |   ^ igp,ign   ^ ifp,ifn, isp,isn
          (closed in the top)  +-----------------------------+
                               | dl_loads                    |
                               +-----------------------------+
```

The pins of the top cell are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rfp, rfn | input | RF, 100 ohm differential, AC-coupled inside |
| lop, lon | input | LO, 0 dBm from 50 ohm a side, AC-coupled inside |
| ifp, ifn | output | IF, into 1 kohm and 0.5 pF differential |
| iref | input | 100 uA into the pin; sets the sub-tail current (TCT setting) |

## 2. Results

The figures below come from the whole `signoff run signoff/dome_ladder.toml`
that `.ci/run` made on a clean clone on 2026-12-23, at commit 8472710,
which ended in SIGNOFF PASS for every configuration. In that run dl_core is
simulated from the netlist extracted from its layout (capacitance only),
and the other four cells from their schematics with the top cell's
estimated wire loads. Each figure names its bench and the corner of its
worst value. The limits are the specification's. The datasheet
(doc/datasheet.rst) gives every figure at every corner.

| Figure | Limit | Result | Netlist | Bench, corner |
|---|---|---|---|---|
| Conversion gain, 2.4 GHz, typical | 6 dB or more | 11.02 dB | core extracted | cg, tt |
| Conversion gain, 2.4 GHz, every corner | 6 dB or more | 7.96 dB | core extracted | cg, ss_hot_lowrc |
| Gain at 1.0 GHz less gain at 2.4 GHz | within 3 dB | +0.33 dB | core extracted | cg, ss_hot |
| Gain at 3.0 GHz less gain at 2.4 GHz | within 3 dB | -0.18 dB | core extracted | cg, ss_hot |
| IIP3, two -20 dBm tones, typical | -2 dBm or more | +2.34 dBm | core extracted | iip3, tt |
| LO isolation, 10 mismatch samples | 30 dB or more | 40.3 dB | core extracted | lo_ft, ff_cold sample 4 |
| Total power, typical | 13 mW or less | 12.48 mW | core extracted | power, tt |
| LO buffer loop phase margin | 45 deg or more | 81.1 deg | core extracted | lo_loop, ss_cold |
| Start-up settling | 1000 ns or less | 253 ns | core extracted | startup, ss_cold |
| DSB noise figure, estimate (stretch) | 12 dB or less | 16.7 dB, unmet | core extracted | nf, ss_hot_lowrc |
| IIP3, typical (stretch) | +2 dBm or more | +2.34 dBm | core extracted | iip3, tt |
| IIP3 from the model | -5 dBm or more | -0.09 dBm | model | model, ss_cold |
| Model against transistors | within 1 dB | -0.25 dB | model against core extracted | model, ff_cold |

The same CI run of `signoff run signoff/dome_ladder_core.toml` passes DRC,
LVS and extraction of the drawn core, gives 7.96 dB (ss_hot_lowrc) to
12.56 dB (ss_cold) of gain at 2.4 GHz on the extracted core against the
specification's 6 dB (row cg_2g4_core), and reports an area of 1210 um2.
Its planted layout fault (two quad gate drops swapped) is caught, and so
are the three circuit faults of the whole mixer: the quad miswired in the
schematic and the layout script (cg_tt, -59.9 dB), the RF termination drawn
at a tenth of its width (iip3_model, -5.24 dBm at ss_cold), and the IF
pair's sources joined by a slipped net name in the top cell
(model_agreement, -3.64 to -5.00 dB over the five corners). The second
misses its row by only 0.24 dB, and the third, which the model's block
decks do not share, by 2.6 dB or more at every corner.

The stretch row nf_dsb stays unmet after three recorded attempts, whose
records sweeps/results/nf_attempt_1.txt to nf_attempt_3.txt the locked row
names (`make nf-attempts`). The best reaches 15.10 dB at ss_hot_lowrc.
signoff prints the row as a missed stretch row and does not read its
records, so tests/test_nf_attempts.py checks them (signoff/pending).

The layout of the core, from `doc/plots/layout_plot.py`, is shown below.
From the bottom, the rows are the sub-tail, the RF pair, the quad and the
IF pair, inside a substrate ring (25.9 by 46.7 um).

![Layout of the core](doc/plots/dl_core_layout.png)

The gain across the band, from `make band` with the core extracted, is
plotted below. It falls by 1.34 dB from 0.5 to 5 GHz at ss_hot, and stays
at 7.13 dB or more up to 5 GHz at every corner.

![Conversion gain against RF frequency](doc/plots/band.png)

Everything not yet met or built is listed in signoff/pending, which CI
prints.

## 3. Quadrature version

dome_ladder_iq is a second top cell beside dome_ladder, which it leaves
unchanged. One RF stage (dl_rf_input, the sub-tail and the RF pair, at the
same 2 mA) feeds two switching quads, I and Q, from the pair's two drains.
The LO comes as two differential sines in quadrature, Q lagging I by
90 degrees. Two self-biased inverter pairs (dl_lo_iq) square them, and four
CMOS NOR gates (dl_lo_phases) make 25% phases that are AC-coupled to the
switch gates and biased from vglo, so that one switch on each side
conducts in each quarter of the LO period and a stopped LO leaves every
switch gate at vglo. Each path has its own quad loads with capacitance to
vdd, a degenerated IF pair and an IF output into 1 kohm and 0.5 pF. dl_bias
and dl_rf_input are reused unchanged, and every cell is still a schematic
with the top cell's estimated wire loads.

```
          iref
           |
      +---------+ vtail vgrf vglo vgif
      | dl_bias |---------------------------------------------+
      +---------+                                             |
rfp o--+-------------+ gp,gn  +-------------------------------+--+
rfn o--| dl_rf_input |------->| dl_core_iq                       |--o ifip, ifin
       +-------------+        |  sub-tail, RF pair,              |--o ifqp, ifqn
loip o-+-----------+ xip,xin  |  eight switches,                 |
loin o-| dl_lo_iq  | xqp,xqn  |  IF pairs I and Q                |
loqp o-|           |---+      +----------------------------------+
loqn o-+-----------+   |         ^ g0 g90 g180 g270   | qi*, qq*, igi*, igq*, isi*, isq*
                 +-------------+ |              +---------------+  +---------------+
                 | dl_lo_phases|-+              | dl_loads_iq I |  | dl_loads_iq Q |
                 +-------------+                +---------------+  +---------------+
```

The pins of dome_ladder_iq are those of dome_ladder, with the LO and IF
pins doubled, as listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| loip, loin | input | LO, I phase, 0 dBm from 50 ohm a side, AC-coupled inside |
| loqp, loqn | input | LO, Q phase, lagging I by 90 degrees |
| ifip, ifin | output | IF, I path, into 1 kohm and 0.5 pF differential |
| ifqp, ifqn | output | IF, Q path, into 1 kohm and 0.5 pF differential |
| vdd, vss, rfp, rfn, iref | | as in dome_ladder |

The rows of signoff/dome_ladder_iq.toml are the project's own, with the
single mixer's limits per path. The figures below come from `signoff run
signoff/dome_ladder_iq.toml` in the clean-clone CI run at commit 8472710,
which ended in SIGNOFF PASS. Its planted fault, the I phase lines g0 and
g180 crossed in the top cell, inverts the I path and is caught by the irr
row, which reads -64.1 to -40.9 dB over its 30 runs. Every figure is on the schematic.
With the RF above the LO, the wanted tone of I + jQ lies at -100 MHz, and
the image rejection is the power ratio of the tones at -100 and +100 MHz.

| Figure | Limit | Result | Bench, corner |
|---|---|---|---|
| Gain at 2.4 GHz, lower path, every corner | 6 dB or more | 7.63 dB | iq_cg, ss_hot_lowrc |
| Gain at 2.4 GHz, I and Q, typical | | 10.57 and 10.56 dB | iq_cg, tt |
| Gain at 1.0 GHz less gain at 2.4 GHz | within 3 dB | +0.75 dB | iq_cg, ss_hot_lowrc |
| Gain at 3.0 GHz less gain at 2.4 GHz | within 3 dB | -0.64 dB | iq_cg, ss_hot_lowrc |
| Image rejection, 3.0 GHz, 10 mismatch samples | 30 dB or more (stretch 40) | 40.82 dB | iq_irr, ss_cold sample 2 |
| IIP3, worse path, typical | -2 dBm or more | +1.77 dBm | iq_iip3, tt |
| LO isolation, 10 mismatch samples | 30 dB or more | 47.02 dB | iq_lo_ft, ff_cold sample 8 |
| Total power, typical | 22 mW or less | 20.88 mW | iq_power, tt |
| LO inverter loop phase margin | 45 deg or more | 80.9 deg | iq_lo_loop, ss_cold |
| Start-up settling | 1000 ns or less | 414 ns | iq_startup, ss_hot |

The image rejection row runs its samples at tt, ss_cold and ss_hot, and LO
isolation at tt, ss_hot_lowrc and ff_cold, to keep CI within its time.
`make iq-mismatch` runs the other two corners of each and records them in
sweeps/results. Its run of 2026-12-23 at commit cf88106 gives 40.11 dB of
image rejection at worst (ss_hot_lowrc, sample 2) and 50.46 dB of LO
isolation (ss_cold, sample 8). The phase trial, the stack margins over the LO period and
the power of each block are recorded by `make iq-trial`, `make iq-margins`
and `make iq-power-blocks`.

## 4. Tools

The project needs these tools:

- `signoff`, the sign-off command of this machine. Only a last line of
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
  the pending list.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Magic, which runs layout/dl_core.tcl over the kit's device generators.
- Python 3.11 with numpy, scipy and pytest; matplotlib only for
  `doc/plots/make_plots.py`, and the klayout module only for
  `doc/plots/layout_plot.py`.

## 5. Commands

The main benches at the typical corner run with

    make benches            # or CORNER=ss_hot make benches

The layout of the core is built into build/layout with

    make layout

The tests, the bias benches of both top cells at every corner, the layout,
`signoff run` on every configuration in signoff/ and the pending list run
with

    make test

which is what `.ci/run` calls. Sweeps too long for CI run with
`make sweeps` and record their output in sweeps/results: the band, the
iref sweep, LO feedthrough at three LO frequencies, the loop-injection
comparison, gain and IIP3 at every corner and crossing, the crossings, the
mismatch samples, the stack margins of the extracted core, power by block,
S11, LO leakage and impedance, the LO drive, the TCT trade, and IIP3
against tone power, RF frequency and iref through the model. The
quadrature version's records come from `make iq-sweeps` (phase trial, stack
margins, power by block and the mismatch corners left out of CI). `make
nf-attempts` applies each recorded attempt at the nf_dsb stretch row
(sweeps/attempts) to a copy of the committed tree and records nf, cg and
iip3 at tt, ss_cold and ss_hot_lowrc, which the locked row names. The plots in
doc/plots are made from those records with

    python3 doc/plots/make_plots.py
    $PYTHON_EXE doc/plots/layout_plot.py      # after make layout

and the tables of the datasheet from a whole sign-off run with

    python3 doc/datasheet_tables.py "RUN NAME"

## 6. Run times

The per-run times of the last whole sign-off, `.ci/run` on a clean clone on
2026-12-23 at commit 8472710, from `python3 doc/run_times.py NAME`, are
listed in the following table. `make test` took 693 s of wall time on
8 cores: the whole mixer 465 s (spec 273 s, its three planted faults
191 s), the core configuration 60 s, the quadrature version 157 s (spec
114 s, its fault 43 s), and the tests and bias benches the rest. The
package checks and installs of `.ci/run` before it were not timed there.
The next clean-clone run, at commit 5b862e3, took 713 s for the whole of
`.ci/run`, 712 s of it in `make test`, with the same figures. The
extracted core holds every finger as its own device, which makes each
transient several times slower than on the schematic.

| Bench | Runs | Longest run (s) | Core-seconds |
|---|---|---|---|
| cg | 5 | 80 | 392 |
| iip3 | 1 | 47 | 47 |
| lo_ft | 50 | 28 | 1276 |
| lo_loop | 5 | 1 | 7 |
| model | 5 | 76 | 330 |
| nf | 5 | 3 | 15 |
| power | 1 | 27 | 27 |
| startup | 5 | 2 | 9 |
| cg_2g4 (core configuration) | 5 | 28 | 135 |
| iq_cg (quadrature) | 5 | 34 | 166 |
| iq_iip3 (quadrature) | 1 | 18 | 18 |
| iq_irr (quadrature) | 30 | 11 | 319 |
| iq_lo_ft (quadrature) | 30 | 15 | 351 |
| iq_lo_loop (quadrature) | 5 | 2 | 7 |
| iq_power (quadrature) | 1 | 14 | 14 |
| iq_startup (quadrature) | 5 | 2 | 7 |
| all | | | 3121 |

## 7. Contents

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block, and the two top cells |
| benches | ngspice decks, the fixtures of both top cells and their post scripts |
| measure | Tone, IIP3, isolation, power, settling, loop-gain and I/Q measurement |
| signoff | Sign-off configurations, the locked limits and the pending list |
| sweeps | Runs kept out of CI, the recorded nf_dsb attempts and their results |
| layout | The Magic script that draws the core (`make layout` writes build/layout) |
| model | Behavioural model, its block decks and its command bench |
| tests | Measurement tests, their generated records and the planted faults |
| doc | Datasheet, design review, ported design, failures, plots and their generators |
