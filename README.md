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
that `.ci/run` made on 2026-12-23, on the schematic netlists of every cell
(no cell is drawn yet). Each names the bench and the corner of its worst value. The limits are
the specification's. Conversion gain and flatness bind on extracted
transistors, so these schematic figures do not yet sign them off.

| Figure | Limit | Result | Bench, corner |
|---|---|---|---|
| Conversion gain, 2.4 GHz, typical | 6 dB or more | 12.48 dB | cg, tt |
| Conversion gain, 2.4 GHz, every corner | 6 dB or more | 8.58 dB | cg, ss_hot_lowrc |
| Gain at 1.0 GHz less gain at 2.4 GHz | within 3 dB | +0.26 dB | cg, ss_hot |
| Gain at 3.0 GHz less gain at 2.4 GHz | within 3 dB | -0.13 dB | cg, ss_hot |
| IIP3, two -20 dBm tones, typical | -2 dBm or more | +0.01 dBm | iip3, tt |
| LO isolation, 10 mismatch samples | 30 dB or more | 37.1 dB | lo_ft, ff_cold sample 6 |
| Total power, typical | 13 mW or less | 10.13 mW | power, tt |
| LO buffer loop phase margin | 45 deg or more | 81.2 deg | lo_loop, ss_cold |
| Start-up settling | 1000 ns or less | 253 ns | startup, ss_cold |
| DSB noise figure, estimate (stretch) | 12 dB or less | 16.9 dB, unmet | nf, ss_hot_lowrc |
| IIP3, typical (stretch) | +2 dBm or more | +0.01 dBm, unmet | iip3, tt |
| IIP3 from the model | -5 dBm or more | not built | none |
| Model against transistors | within 1 dB | not built | none |

The gain across the band, from `make band` on the schematic, is plotted
below. It falls by 1.1 dB from 0.5 to 5 GHz at ss_hot.

![Conversion gain against RF frequency](doc/plots/band.png)

Everything not yet met or built is listed in signoff/pending, which CI
prints.

## 3. Tools

The project needs these tools:

- `signoff`, the sign-off command of this machine. Only a last line of
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
  the pending list.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Magic, which runs layout/dl_core.tcl over the kit's device generators.
- Python 3.11 with numpy, scipy and pytest; matplotlib only for
  `doc/plots/make_plots.py`, and the klayout module only for
  `doc/plots/layout_plot.py`.

## 4. Commands

The main benches at the typical corner run with

    make benches            # or CORNER=ss_hot make benches

The layout of the core is built into build/layout with

    make layout

The tests, the bias bench at every corner, the layout, `signoff run` on
every configuration in signoff/ and the pending list run with

    make test

which is what `.ci/run` calls. Sweeps too long for CI (the band, the iref
sweep, LO feedthrough at three LO frequencies, the loop-injection
comparison, gain and IIP3 at every corner and crossing, the crossings, the
mismatch samples and the stack margins of the extracted core) run with
`make sweeps` and record their output in sweeps/results.

## 5. Run times

The per-run times of the last whole sign-off, `.ci/run` on a clean clone on
2026-12-23, from `python3 doc/run_times.py`, are listed in the following
table. The spec check took 42 s of wall time on 8 cores, the planted fault
16 s, and the whole of `.ci/run` 66 s.

| Bench | Runs | Longest run (s) | Core-seconds |
|---|---|---|---|
| cg | 5 | 17 | 75 |
| iip3 | 1 | 8 | 8 |
| lo_ft | 50 | 7 | 228 |
| lo_loop | 5 | 1 | 3 |
| nf | 5 | 1 | 3 |
| power | 1 | 4 | 4 |
| startup | 5 | 1 | 3 |
| all | | | 325 |

## 6. Contents

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block, and the top cell |
| benches | ngspice decks, the shared fixture and their post scripts |
| measure | Tone, IIP3, isolation, power, settling and loop-gain measurement |
| signoff | Sign-off configuration, the locked limits and the pending list |
| sweeps | Runs kept out of CI and their recorded results |
| layout | The Magic script that draws the core (`make layout` writes build/layout) |
| tests | Measurement tests, their generated records and the planted faults |
| doc | Design review, ported design, failures and plots |
