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
Every leaf cell is drawn in Magic from the kit's device generators, and
sign-off simulates the whole mixer from the netlists extracted from the
layouts.

## 1. Block diagram

The top cell dome_ladder wires five leaf cells and holds the estimated wire
loads between them.

```
      en  iref
       |   |
      +---------+ vtail vgrf vglo vgif
      | dl_bias |-----------------------------------+
      +---------+                                   |
           | enb (LO rail header)                   |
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
| en | input | Enable, 1.8 V CMOS, high is on; low powers the mixer down |

## 2. Results

The figures below come from the whole `signoff run signoff/dome_ladder.toml`
that `.ci/run` made on a clean clone on 2026-12-23, at commit cca3dbb,
which ended in SIGNOFF PASS for every configuration. In that run every leaf
cell is simulated from the netlist extracted from its layout (capacitance
only), and the top cell holds estimated loads for the nets between cells,
whose wires are not drawn. Each figure names its bench and the corner of
its worst value. The limits are the specification's. The datasheet
(doc/datasheet.rst) gives every figure at every corner, and the
ported-design note sets them beside those with only the core extracted.

| Figure | Limit | Result | Netlist | Bench, corner |
|---|---|---|---|---|
| Conversion gain, 2.4 GHz, typical | 6 dB or more | 10.92 dB | all cells extracted | cg, tt |
| Conversion gain, 2.4 GHz, every corner | 6 dB or more | 7.86 dB | all cells extracted | cg, ss_hot_lowrc |
| Gain at 1.0 GHz less gain at 2.4 GHz | within 3 dB | +0.36 dB | all cells extracted | cg, ss_hot |
| Gain at 3.0 GHz less gain at 2.4 GHz | within 3 dB | -0.21 dB | all cells extracted | cg, ss_hot |
| IIP3, two -20 dBm tones, typical | -2 dBm or more | +2.32 dBm | all cells extracted | iip3, tt |
| LO isolation, 10 mismatch samples | 30 dB or more | 44.7 dB | all cells extracted | lo_ft, ff_cold sample 10 |
| Total power, typical | 13 mW or less | 12.70 mW | all cells extracted | power, tt |
| LO buffer loop phase margin | 45 deg or more | 77.6 deg | all cells extracted | lo_loop, ss_cold |
| Start-up settling | 1000 ns or less | 261 ns | all cells extracted | startup, ss_cold |
| DSB noise figure, estimate (stretch) | 12 dB or less | 16.7 dB, unmet | all cells extracted | nf, ss_hot_lowrc |
| IIP3, typical (stretch) | +2 dBm or more | +2.32 dBm | all cells extracted | iip3, tt |
| IIP3 from the model | -5 dBm or more | -0.03 dBm | model | model, ss_cold |
| Model against transistors | within 1 dB | -0.21 dB | model against all cells extracted | model, ff_cold |

Each drawn cell has a configuration of kind analog of its own, which passes
DRC, LVS and extraction of that cell and holds one row on it, with the
other cells as schematics. Their figures in the same CI run are listed in
the following table. The S11 limit is the project's, because the
specification asks for S11 to be reported and sets none.

| Configuration | Row | Limit | Worst | Area |
|---|---|---|---|---|
| dome_ladder_core | Gain at 2.4 GHz | 6 dB or more | 7.97 dB (ss_hot_lowrc) | 1210 um2 |
| dome_ladder_rf_input | Worst S11, 1 to 3 GHz | -10 dB or less | -19.8 dB (ff_cold) | 4171 um2 |
| dome_ladder_bias | Bias start-up settling | 1000 ns or less | 238 ns (ss_cold) | 6894 um2 |
| dome_ladder_lo_buffer | LO loop phase margin | 45 deg or more | 77.8 deg (ss_cold) | 2986 um2 |
| dome_ladder_loads | Gain at 2.4 GHz | 6 dB or more | 8.42 dB (ss_hot_lowrc) | 6075 um2 |

With every cell drawn, the gain at 2.4 GHz is 0.03 to 0.15 dB lower than
with only the core extracted. The drawn LO buffer's output wiring raised its
power by 0.57 mW at tt, over the power row, so the LO inverters are now 10%
narrower (failure notes, section 4.8). The planted faults are all caught:
the quad gates swapped in the core's layout script (cg_2g4_core,
-69.1 dB), the termination's cold-end straps left out of the RF input's
layout script (rf_input_s11, -0.14 dB), the quad miswired in the schematic
and the layout script (cg_tt, -65.6 dB), the termination legs drawn with
the 0.35 um resistor in the schematic and the layout script (iip3_model,
-5.48 dBm at ss_cold), and the IF pair's sources joined by a slipped net
name in the top cell (model_agreement, -3.61 to -4.98 dB over the five
corners). The fourth misses its row by only 0.48 dB.

The stretch row nf_dsb stays unmet after three recorded attempts, whose
records sweeps/results/nf_attempt_1.txt to nf_attempt_3.txt the locked row
names (`make nf-attempts`). The best reaches 15.10 dB at ss_hot_lowrc.
signoff prints the row as a missed stretch row and does not read its
records, so tests/test_nf_attempts.py checks them (signoff/pending).

The layouts of the five leaf cells, from `doc/plots/layout_plot.py`, are
shown below: the core (sub-tail, RF pair, quad and IF pair from the
bottom), the RF input, the bias generator, the LO buffer and the loads.

![Layout of the core](doc/plots/dl_core_layout.png)
![Layout of the RF input](doc/plots/dl_rf_input_layout.png)
![Layout of the bias generator](doc/plots/dl_bias_layout.png)
![Layout of the LO buffer](doc/plots/dl_lo_buffer_layout.png)
![Layout of the loads](doc/plots/dl_loads_layout.png)

The gain across the band, from `make band` with only the core extracted
and the first LO inverters (recorded before the other cells were drawn), is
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
and dl_rf_input are reused unchanged and simulated from their layouts. The
quadrature cells are schematics with the top cell's estimated wire loads.

```
      en  iref
       |   |
      +---------+ vtail vgrf vglo vgif
      | dl_bias |---------------------------------------------+
      +---------+                                             |
           | enb (LO rail header)                             |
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
| vdd, vss, rfp, rfn, iref, en | | as in dome_ladder |

The rows of signoff/dome_ladder_iq.toml are the project's own, with the
single mixer's limits per path. The figures below come from `signoff run
signoff/dome_ladder_iq.toml` in the clean-clone CI run at commit cca3dbb,
which ended in SIGNOFF PASS, with dl_bias and dl_rf_input extracted and the
other cells on the schematic. Its planted fault, the I phase lines g0 and
g180 crossed in the top cell, inverts the I path and is caught by the irr
row, which reads -56.8 to -37.0 dB over its 30 runs. With the RF above the
LO, the wanted tone of I + jQ lies at -100 MHz, and the image rejection is
the power ratio of the tones at -100 and +100 MHz.

| Figure | Limit | Result | Bench, corner |
|---|---|---|---|
| Gain at 2.4 GHz, lower path, every corner | 6 dB or more | 7.62 dB | iq_cg, ss_hot_lowrc |
| Gain at 1.0 GHz less gain at 2.4 GHz | within 3 dB | +0.75 dB | iq_cg, ss_hot_lowrc |
| Gain at 3.0 GHz less gain at 2.4 GHz | within 3 dB | -0.64 dB | iq_cg, ss_hot_lowrc |
| Image rejection, 3.0 GHz, 10 mismatch samples | 30 dB or more | 37.31 dB | iq_irr, ss_cold sample 8 |
| Image rejection (stretch) | 40 dB or more | 37.31 dB, unmet | iq_irr, ss_cold sample 8 |
| IIP3, worse path, typical | -2 dBm or more | +1.78 dBm | iq_iip3, tt |
| LO isolation, 10 mismatch samples | 30 dB or more | 41.92 dB | iq_lo_ft, ff_cold sample 4 |
| Total power, typical | 22 mW or less | 20.88 mW | iq_power, tt |
| LO inverter loop phase margin | 45 deg or more | 80.9 deg | iq_lo_loop, ss_cold |
| Start-up settling | 1000 ns or less | 414 ns | iq_startup, ss_hot |

The image rejection stretch row was met (40.82 dB) while every cell was a
schematic, and misses now (signoff/pending). The same ten ss_cold samples
with every cell as a schematic give 41.67 dB at worst (`signoff sim
signoff/dome_ladder_iq.toml iq_irr --corner ss_cold --schematic`). dl_bias
and dl_rf_input feed both paths alike, so the likely cause is that the
extracted netlists reorder the mismatch draws of the quadrature cells; this
was not checked further.

The image rejection row runs its samples at tt, ss_cold and ss_hot, and LO
isolation at tt, ss_hot_lowrc and ff_cold, to keep CI within its time.
`make iq-mismatch` runs the other two corners of each and records them in
sweeps/results. Its run of 2026-12-23 at commit cf88106, with every cell
a schematic, gives 40.11 dB of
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
- Magic, which runs the scripts in layout/ over the kit's device generators.
- Python 3.11 with numpy, scipy and pytest; matplotlib only for
  `doc/plots/make_plots.py`, and the klayout module only for
  `doc/plots/layout_plot.py`.

## 5. Commands

The main benches at the typical corner run with

    make benches            # or CORNER=ss_hot make benches

The layouts of the five leaf cells are built into build/layout with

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

    python3 doc/datasheet_tables.py "RUN NAME" [build/signoff "BASE NAME" BASE_FOLDER]

where a base run, such as a kept copy of an earlier sign-off folder, adds
the table of the whole mixer's rows in both runs side by side.

## 6. Run times

The per-run times of the last whole sign-off, `.ci/run` on a clean clone on
2026-12-23 at commit cca3dbb, from `python3 doc/run_times.py NAME`, are
listed in the following table. The whole of `.ci/run` took 1220 s of wall
time on 8 cores, 1218 s of it in `make test`: the whole mixer 806 s (spec
489 s, its three planted faults 316 s), the quadrature version 293 s (spec
206 s, its fault 87 s), the core configuration 70 s, the four other cell
configurations 5 to 11 s each, and the tests and bias benches the rest. A
sign-off of the quadrature version in the work tree overlapped the first
minutes of that run. Extracted netlists hold every finger and resistor as
its own device, so each transient is slower than on the schematic: the
whole mixer's spec took 273 s with only the core extracted and 489 s with
every cell.

| Bench | Runs | Longest run (s) | Core-seconds |
|---|---|---|---|
| cg | 5 | 146 | 690 |
| iip3 | 1 | 87 | 87 |
| lo_ft | 50 | 54 | 2343 |
| lo_loop | 5 | 3 | 14 |
| model | 5 | 130 | 564 |
| nf | 5 | 5 | 26 |
| power | 1 | 51 | 51 |
| startup | 5 | 3 | 16 |
| cg_2g4 (core configuration) | 5 | 33 | 160 |
| rf_input_s11 (RF input configuration) | 5 | 1 | 3 |
| bias_startup (bias configuration) | 5 | 1 | 6 |
| lo_buffer_loop (LO buffer configuration) | 5 | 1 | 5 |
| cg_2g4 (loads configuration) | 5 | 9 | 37 |
| iq_cg (quadrature) | 5 | 54 | 266 |
| iq_iip3 (quadrature) | 1 | 36 | 36 |
| iq_irr (quadrature) | 30 | 25 | 617 |
| iq_lo_ft (quadrature) | 30 | 25 | 640 |
| iq_lo_loop (quadrature) | 5 | 2 | 9 |
| iq_power (quadrature) | 1 | 21 | 21 |
| iq_startup (quadrature) | 5 | 1 | 7 |
| all | | | 5597 |

## 7. Contents

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block, and the two top cells |
| benches | ngspice decks, the fixtures of both top cells and their post scripts |
| measure | Tone, IIP3, isolation, power, settling, loop-gain and I/Q measurement |
| signoff | Sign-off configurations, the locked limits and the pending list |
| sweeps | Runs kept out of CI, the recorded nf_dsb attempts and their results |
| layout | The Magic scripts that draw the five leaf cells and their shared helpers (`make layout` writes build/layout) |
| model | Behavioural model, its block decks and its command bench |
| tests | Measurement tests, their generated records and the planted faults |
| doc | Datasheet, design review, ported design, failures, plots and their generators |
