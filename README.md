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
that `.ci/run` made on a clean clone on 2026-12-24, at commit 6809085,
which ended in SIGNOFF OPEN, with the one failure on the pending list (the
device stress with en low at ff_cold). In that run every leaf cell is
simulated from the netlist extracted from its layout (capacitance only),
and the top cell holds estimated loads for the nets between cells, whose
wires are not drawn. Each figure names its bench and the corner of its
worst value. The limits of the first table are the specification's; those
of the power-down rows are the project's own. The datasheet
(doc/datasheet.rst) gives every figure at every corner.

| Figure | Limit | Result | Netlist | Bench, corner |
|---|---|---|---|---|
| Conversion gain, 2.4 GHz, typical | 6 dB or more | 10.83 dB | all cells extracted | cg, tt |
| Conversion gain, 2.4 GHz, every corner | 6 dB or more | 7.73 dB | all cells extracted | cg, ss_hot_lowrc |
| Gain at 1.0 GHz less gain at 2.4 GHz | within 3 dB | +0.37 dB | all cells extracted | cg, ss_hot |
| Gain at 3.0 GHz less gain at 2.4 GHz | within 3 dB | -0.21 dB | all cells extracted | cg, ss_hot |
| IIP3, two -20 dBm tones, typical | -2 dBm or more | +2.26 dBm | all cells extracted | iip3, tt |
| LO isolation, 10 mismatch samples | 30 dB or more | 41.3 dB | all cells extracted | lo_ft, ff_cold sample 7 |
| Total power, typical | 13 mW or less | 12.23 mW | all cells extracted | power, tt |
| LO buffer loop phase margin | 45 deg or more | 78.7 deg | all cells extracted | lo_loop, ss_cold |
| Start-up settling | 1000 ns or less | 261 ns | all cells extracted | startup, ss_cold |
| DSB noise figure, estimate (stretch) | 12 dB or less | 16.7 dB, unmet | all cells extracted | nf, ss_hot_lowrc |
| IIP3, typical (stretch) | +2 dBm or more | +2.26 dBm | all cells extracted | iip3, tt |
| IIP3 from the model | -5 dBm or more | -0.05 dBm | model | model, ss_cold |
| Model against transistors | within 1 dB | -0.21 dB | model against all cells extracted | model, ff_cold |

The power-down rows of the same run are listed in the following table. The
mode benches feed iref from a supply of its own, so the off current is that
of the vdd pin alone; the reference current, 100 uA at every corner, then
flows into the iref pin and to vss inside dl_bias.

| Figure | Limit | Result | Bench, corner |
|---|---|---|---|
| vdd pin current, en low, LO and RF running | 10 uA or less | 0.051 uA | pd, ss_hot_lowrc |
| iref pin voltage, en low | 0.3 V or less | 0.027 V | pd, ss_hot |
| Largest voltage across a device, en low | 1.98 V or less | 2.024 V, unmet | pd, ff_cold (quad switch, lbn to qn) |
| Wake-up, en rising | 1000 ns or less | 206 ns | wake_up, ss_hot |
| Shut-down, en falling to 1% of the on current | 200 ns or less | 46.7 ns | shut_down, ss_hot |

The IF tone settles within 1 dB 90 to 140 ns after en rises, within the
bench's 400 ns cap at every corner; the bias lines set the wake-up time.
The stress row is met at the four corners where vdd is 1.8 V or less, and
at ff_cold the quad gate's LO residual below vss against the quad drain at
vdd exceeds the 1.98 V of vdd itself. Three recorded attempts reached
1.9905 V at best (failure notes, section 3.5), and the row stays on the
pending list. The off current is the leakage of the LO rail header, so
with fast transistors at 1.98 V and 85 C it fails the 10 uA limit in both
top cells, and the device voltage with en low fails there too.

Power-down adds a PMOS header that feeds the LO buffer from a local LO
rail, switched by the inverse of en that dl_bias makes, and pull-downs on
the four bias lines. The header drops 20.8 mV at tt. To win back power for
the macro's wiring, the IF-bias replica in dl_bias is 10% wider, which
runs the IF pair at a lower current density. Power at tt fell from 12.70
to 12.23 mW with every cell extracted, and the lowest gain moved from 7.86
to 7.73 dB (ss_hot_lowrc), against 6 dB (failure notes, section 5.2). The
worst LO isolation sample is 41.3 dB, against 44.7 dB at commit cca3dbb.
The extracted dl_bias holds more devices, so every mismatch draw after it
moved along the sequence (section 3), and the two figures come from
different samples.

Each drawn cell has a configuration of kind analog of its own, which passes
DRC, LVS and extraction of that cell and holds one row on it, with the
other cells as schematics. Their figures in the same CI run are listed in
the following table. The S11 limit is the project's, because the
specification asks for S11 to be reported and sets none.

| Configuration | Row | Limit | Worst | Area |
|---|---|---|---|---|
| dome_ladder_core | Gain at 2.4 GHz | 6 dB or more | 7.82 dB (ss_hot_lowrc) | 1210 um2 |
| dome_ladder_rf_input | Worst S11, 1 to 3 GHz | -10 dB or less | -19.8 dB (ff_cold) | 4171 um2 |
| dome_ladder_bias | Bias start-up settling | 1000 ns or less | 238 ns (ss_cold) | 6894 um2 |
| dome_ladder_lo_buffer | LO loop phase margin | 45 deg or more | 78.9 deg (ss_cold) | 4669 um2 |
| dome_ladder_loads | Gain at 2.4 GHz | 6 dB or more | 8.28 dB (ss_hot_lowrc) | 6075 um2 |

The drawn LO buffer's output wiring raised its power by 0.57 mW at tt, over
the power row, so the LO inverters are 10% narrower (failure notes, section
4.8). The planted faults are all caught in the same run: the quad gates
swapped in the core's layout script (cg_2g4_core, -64.6 dB), the
termination's cold-end straps left out of the RF input's layout script
(rf_input_s11, -0.14 dB), the quad miswired in the schematic and the layout
script (cg_tt, -63.2 dB), the termination legs drawn with the 0.35 um
resistor in the schematic and the layout script (iip3_model_ss_cold,
-5.40 dBm), the IF pair's sources joined by a slipped net name in the top
cell (model_agreement_tt, -4.31 dB), and the LO header's gate given en
instead of its inverse in the top cell (pd_current_tt, 1052 uA, the LO
buffer left on with en low and off with en high). The fourth misses its row
by only 0.40 dB. The rows ending in _tt or _ss_cold are one-corner copies of
rows, at which the faults aim so that each reruns one corner (section 6).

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
and dl_rf_input are reused and simulated from their layouts. The four
quadrature cells are drawn, each with a configuration of its own. In CI
the quadrature configuration simulates them as schematics with the top
cell's estimated wire loads (see below).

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
signoff/dome_ladder_iq.toml` in the clean-clone CI run at commit d70493c,
which ended in SIGNOFF OPEN, with the one failure on the pending list (the
device stress with en low and with the LO running at ff_cold), with
dl_bias and dl_rf_input extracted and the quadrature cells on the
schematic. Its planted fault, the I
phase lines g0 and g180 crossed in the top cell, inverts the I path and is
caught by irr_tt, a one-corner copy of the irr row, which reads -56.2 to
-43.8 dB over its 10 samples. The fault now aims at irr_nominal_tt, a
nominal copy at tt with no samples, which a whole `signoff run
signoff/dome_ladder_iq.toml` in the work tree after commit 9aeb05a read at
65.7 dB, and at -65.7 dB with the fault, for one rerun in place of ten. With the RF above
the LO, the wanted tone of I + jQ lies at -100 MHz, and the image rejection
is the power ratio of the tones at -100 and +100 MHz.

| Figure | Limit | Result | Bench, corner |
|---|---|---|---|
| Gain at 2.4 GHz, lower path, every corner | 6 dB or more | 7.43 dB | iq_cg, ss_hot_lowrc |
| Gain at 1.0 GHz less gain at 2.4 GHz | within 3 dB | +0.82 dB | iq_cg, ss_hot_lowrc |
| Gain at 3.0 GHz less gain at 2.4 GHz | within 3 dB | -0.74 dB | iq_cg, ss_hot_lowrc |
| Image rejection, 3.0 GHz, 10 mismatch samples | 30 dB or more | 38.52 dB | iq_irr, ss_cold sample 5 |
| Image rejection (stretch) | 40 dB or more | 38.52 dB, unmet | iq_irr, ss_cold sample 5 |
| IIP3, worse path, typical | -2 dBm or more | +1.73 dBm | iq_iip3, tt |
| LO isolation, 10 mismatch samples | 30 dB or more | 49.07 dB | iq_lo_ft, ff_cold sample 5 |
| Total power, typical | 22 mW or less | 20.25 mW | iq_power, tt |
| LO inverter loop phase margin | 45 deg or more | 80.7 deg | iq_lo_loop, ss_hot_lowrc |
| Start-up settling | 1000 ns or less | 408 ns | iq_startup, ss_hot |
| Largest voltage across a device, LO running | 1.98 V or less | 1.985 V, unmet | iq_lo_stress, ff_cold (phase gate, vss to o180) |
| vdd pin current, en low, LO and RF running | 10 uA or less | 0.143 uA | iq_pd, ss_hot |
| iref pin voltage, en low | 0.3 V or less | 0.027 V | iq_pd, ss_hot |
| Largest voltage across a device, en low | 1.98 V or less | 1.988 V, unmet | iq_pd, ff_cold (switch, g270 to qqp) |
| Wake-up, en rising | 1000 ns or less | 524 ns | iq_wake_up, ss_hot |
| Shut-down, en falling to 1% of the on current | 200 ns or less | 85.6 ns | iq_shut_down, ss_hot |

With fast transistors at 1.98 V and 85 C the off current fails its limit
here too (section 2, after the power-down table of dome_ladder).
The quadrature LO chain's header (600 um) feeds the four inverters and the
four phase gates from one rail and drops 22.6 mV at tt on the schematic.
The IF tone settles within 1 dB 240 to 340 ns after en rises, 60 ns inside
the 400 ns cap at ss_cold, its slowest corner. The power at tt fell from
20.88 to 20.25 mW with the wider IF-bias replica.

The drawn quadrature cells are listed in the following table, with the
figures of their own configurations in the clean-clone CI run at commit
d70493c. Each
holds DRC, LVS and extraction of its cell and one row on it, with the
other quadrature cells as schematics.

| Configuration | Row | Limit | Worst | Area |
|---|---|---|---|---|
| dome_ladder_core_iq | Lower path's gain at 2.4 GHz | 6 dB or more | 6.52 dB (ss_hot_lowrc) | 3365 um2 |
| dome_ladder_loads_iq | Lower path's gain at 2.4 GHz | 6 dB or more | 7.34 dB (ss_hot_lowrc) | 11767 um2 |
| dome_ladder_lo_iq | LO inverter loop phase margin | 45 deg or more | 79.8 deg (ss_cold) | 11959 um2 |
| dome_ladder_lo_phases | Largest phase-edge skew | 0.29 ps or less | 0.218 ps (ss_hot) | 4926 um2 |

dl_core_iq places the eight switches in two rows of four, each I switch
beside its Q twin and the sn half the mirror image of the sp half, so that
every phase and each of the I and Q groups has its centroid at the middle
of the array. The four phase lines are of equal length between vss
shields, and extract at 22.4 to 22.6 fF. vss shields also run between the
I and Q IF tracks, which at first coupled by up to 7 fF and held the
nominal image rejection at 46.9 dB (failure notes, section 4.14). Its
planted fault, the I drops of two sp switches taken from each other's
phase lines, is caught by its row. dl_loads_iq is drawn once and placed
twice, with the IF load and degeneration units of both sides in one array
with end dummies, the quad loads mirrored between dummies, and each 3 pF
IF coupling split into two MIM units. Its planted fault, one unit of the p
load string taking its end from the n string, is caught by its row.
dl_lo_iq places the four inverters in one row, I Q Q I, with the header in
four units of 30 fingers beside them, and drops 24.2 mV at tt extracted.
dl_lo_phases places the four NOR gates in one mirrored row, each output
dropping straight to its coupling (12.4 fF each, within 0.01 fF), and runs
the four input nets over the PMOS row between vss shields. Its row bounds
the skew of each phase edge from its quarter-period place at 0.29 ps,
0.3 degrees at 2.9 GHz, the drawn wiring's share of the phase error, and
its planted fault, g0 and g90 crossed in the script and the schematic, is
caught there. Each inverter output extracts about 30 fF across the two
cells against its 20 fF budget, which signoff/pending lists.

Extracted finger by finger, dl_core_iq holds 276 transistors against 14 in
its schematic, and a run of the image-rejection bench takes 113 s against
23 s. With every quadrature row at its samples and corners, CI would pass
its 150 core-minutes (dome-ladder architecture, section 16), so CI keeps
the quadrature cells as schematics in signoff/dome_ladder_iq.toml and
`make iq-extracted` runs the whole configuration with the drawn cells
from their layouts (`-D quad_layout=build/layout/{cell}.gds`), which
signoff/pending lists. Its run of 2026-12-24 at commit 0bda248, with dl_core_iq and dl_loads_iq
extracted and the two LO cells still schematics, took 1515 s on 6 cores
for the spec check alone (sweeps/results/iq_extracted.txt). Every row was
met but the two stress rows at ff_cold (lo_stress_iq 1.985 V, pd_stress
1.987 V), with the lowest gain 6.41 dB at ss_hot_lowrc, 20.28 mW at tt,
37.62 dB of image rejection at worst (ss_cold sample 5) and 47.85 dB of LO
isolation at worst (ff_cold sample 3). Its fault check failed, because the
LO cells' layout keys were merged into the tree during the run and their
GDS had not been built for the fault's copy. No run with all four
quadrature cells extracted has been made through this target yet. The LO
cells' own runs, with every cell extracted, read 6.34 dB at ss_hot_lowrc
and 21.37 mW at tt (iq_cg and iq_power in the LO cells' work tree).

The image rejection budget is set by the contribution table of the
ported-design note (section 9), `make iq-contributions`, which offsets one
device of each matched group by one sigma of its mismatch. It predicts
sigmas of 0.062 dB and 0.223 degrees at tt and 0.081 dB and 0.317 degrees
at ss_cold, against the target of 0.046 dB and 0.15 degrees. Fifty
samples at each corner (`make iq-irr-50`) read 0.077 dB and 0.20 degrees
at tt and 0.096 dB and 0.25 degrees at ss_cold, with three and four
samples under 40 dB. Three recorded resize attempts (`make
iq-contribution-attempts`) reached 0.050 dB and 0.261 degrees at best at
ss_cold, where the switches' thresholds against the slow phase edges set
the phase, so the stretch row stays pending (failure notes, section 3.6).
The row lo_stress_iq reads the largest device voltage with the LO running
at 0.9 and 2.9 GHz; at ff_cold a phase gate's output overshoots its rail
to about 1.985 V, over the 1.98 V limit, and the row is pending.

The image rejection stretch row was met (40.82 dB) while every cell was a
schematic, and missed once dl_bias and dl_rf_input were simulated from their
layouts (37.31 dB at ss_cold sample 8 at commit cca3dbb, 38.79 dB at
sample 5 at commit 6809085, 38.52 dB at sample 5 at commit d70493c). Both cells feed the I and Q paths alike. `make iq-draws`
prints the threshold offset that each of ten ss_cold samples gives 18
transistors of the quadrature cells, with those two cells as schematics and
as layouts. Its record of 2026-12-23 at commit 6333741
(sweeps/results/iq_draws.txt) shows that the same seed gives every one of
them another offset, for example 21.45 and 18.94 mV for switch SP3 in
sample 8. The kit draws one Gaussian for each transistor instance in
netlist order, and the extracted dl_bias holds 65 instances against 35 in
its schematic (dl_rf_input 16 against 14), so every draw after them moves
along the sequence. The worst sample of ten is therefore a new draw each
time a shared cell's device count changes, as it did again with power-down;
it is not an effect of the drawn cells on I/Q matching. The row stays in
signoff/pending until the quadrature cells are drawn and their matching is
set by a contribution table of each group's share of the error.

The image rejection row runs its samples at tt, ss_cold and ss_hot, and LO
isolation at tt, ss_hot_lowrc and ff_cold, to keep CI within its time.
`make iq-mismatch` runs the other two corners of each and records them in
sweeps/results. Its run of 2026-12-23 at commit cf88106, with every cell
a schematic, gives 40.11 dB of image rejection at worst (ss_hot_lowrc,
sample 2) and 50.46 dB of LO isolation (ss_cold, sample 8). The phase
trial, the stack margins over the LO period and the power of each block
are recorded by `make iq-trial`, `make iq-margins` and `make
iq-power-blocks`; the last, run on 2026-12-24 at commit 3f5204b, gives
20.25 mW at tt, 7.34 mW of it in the LO chain (4.61 mW in the inverters and
2.73 mW in the phase gates).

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
S11, LO leakage and impedance, the LO drive, the TCT trade, IIP3 against
tone power on transistors with every cell extracted (`make iip3-power`,
-35 to -15 dBm a tone at every corner), and IIP3 against tone power, RF
frequency and iref through the model. The quadrature version's records
come from `make iq-sweeps` (phase trial, stack margins, power by block, the
mismatch corners left out of CI, the mismatch draws of the quadrature
cells with the shared cells as schematics and as layouts, `make
iq-draws`, the contribution table, `make iq-contributions`, and image
rejection against the LO's quadrature error, `make iq-lo-error`). `make
iq-contribution-attempts` judges each recorded resize attempt
(sweeps/attempts/irr_attempt_*.patch) with the contribution table, `make
iq-irr-50` records fifty image-rejection samples at tt and ss_cold, and
`make iq-extracted` runs the whole quadrature sign-off with the drawn
quadrature cells extracted, which CI's time does not hold. `make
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
2026-12-24 at commit 6809085, from `python3 doc/run_times.py NAME`, are
listed in the following tables. Each run holds one core, so the sum of the
run times is the configuration's cost in core-minutes. The whole of
`.ci/run` took 1258 s of wall time on 8 cores, 1256 s of it in `make test`:
the whole mixer 839 s (spec 648 s, its four planted faults 191 s), the
quadrature version 284 s, the core configuration 73 s, the four other cell
configurations 6 to 13 s each, and the tests and bias benches the rest. The
configurations' runs sum to 133.3 core-minutes, against the budget of 150,
so that a machine of 2 cores would need about 70 minutes of CI's 120.
Extraction, DRC, LVS, the tests and the bias benches are not counted; they
take about 40 s of wall time together.

| Configuration | Runs | Core-minutes |
|---|---|---|
| dome_ladder (spec) | 92 | 85.0 |
| dome_ladder (4 faults) | 4 | 7.9 |
| dome_ladder_iq (spec) | 92 | 30.0 |
| dome_ladder_iq (1 fault) | 10 | 4.0 |
| dome_ladder_core (spec and 1 fault) | 10 | 5.3 |
| dome_ladder_rf_input (spec and 1 fault) | 10 | 0.1 |
| dome_ladder_bias | 5 | 0.1 |
| dome_ladder_lo_buffer | 5 | 0.1 |
| dome_ladder_loads | 5 | 0.8 |
| all | 233 | 133.3 |

The clean-clone run at commit d70493c on 2026-12-24, with the four
drawn quadrature cells' configurations and the row lo_stress_iq, took
1800 s of wall time and 169.0 core-minutes, over the budget of 150: the
whole mixer 103.4, the quadrature version 40.3, the core configuration 6.2,
dome_ladder_core_iq 9.0, dome_ladder_lo_phases 6.5, dome_ladder_loads_iq
2.0 and the other five 1.6 core-minutes. The machine ran the same benches
of the whole mixer about 12 to 25% slower than in the run at commit
6809085 (lo_ft 3353 against 2992 core-seconds, no change to the whole
mixer between them), and the four new configurations add 17.8
core-minutes. The last clean-clone run, at commit 56bd5b2 on 2026-12-24,
took 1984 s of wall time in `make test` and 187.0 core-minutes: the whole
mixer 121.0, the quadrature version 40.1, dome_ladder_core_iq 10.0,
dome_ladder_lo_phases 6.3, the core configuration 6.2 and the other six
3.4. No bench of the whole mixer changed from d70493c, and its lo_ft
runs took 4074 against 3353 core-seconds. The budget is open in
signoff/pending.

The first clean-clone run with power-down, at commit 3f5204b, took 1095 s
for the whole mixer: the extracted dl_bias and dl_lo_buffer hold more
transistors (the header's 40 fingers, the enable inverter and the
pull-downs), which made each transient about 19% slower (cg at tt, 157
against 132 s, run side by side with the tree before power-down), and the
faults termination_narrow and if_sources_joined each reran the model bench
at five corners. That run was estimated at about 163 core-minutes. The
faults now aim at one-corner copies of their rows (iip3_model_ss_cold,
model_agreement_tt and, in the quadrature version, irr_tt), at a corner
where each was caught before.

The benches of the whole mixer and of the quadrature version are listed
below.

| Bench | Runs | Longest run (s) | Core-seconds |
|---|---|---|---|
| cg | 5 | 182 | 875 |
| iip3 | 1 | 113 | 113 |
| lo_ft | 50 | 71 | 2992 |
| lo_loop | 5 | 4 | 17 |
| model | 5 | 175 | 739 |
| nf | 5 | 8 | 35 |
| pd | 5 | 7 | 35 |
| power | 1 | 61 | 61 |
| shut_down | 5 | 15 | 72 |
| startup | 5 | 4 | 18 |
| wake_up | 5 | 30 | 145 |
| model (fault if_sources_joined) | 1 | 138 | 138 |
| pd (fault lo_header_on_en) | 1 | 7 | 7 |
| cg (fault quad_miswired) | 1 | 184 | 184 |
| model (fault termination_narrow) | 1 | 146 | 146 |
| iq_cg (quadrature) | 5 | 65 | 311 |
| iq_iip3 (quadrature) | 1 | 32 | 32 |
| iq_irr (quadrature) | 30 | 23 | 627 |
| iq_lo_ft (quadrature) | 30 | 26 | 664 |
| iq_lo_loop (quadrature) | 5 | 3 | 11 |
| iq_pd (quadrature) | 5 | 3 | 15 |
| iq_power (quadrature) | 1 | 25 | 25 |
| iq_shut_down (quadrature) | 5 | 5 | 26 |
| iq_startup (quadrature) | 5 | 2 | 10 |
| iq_wake_up (quadrature) | 5 | 18 | 83 |
| iq_irr (quadrature, fault iq_phases_crossed) | 10 | 28 | 237 |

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
