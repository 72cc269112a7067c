# ossel-mixer

ossel-mixer is a passive, drain-pumped, distributed down-conversion mixer for IHP SG13G2, built as a
hard macro for a multiband receiver. It converts 6 to 30 GHz RF to a 1 GHz IF with 4 dBm of LO at RF
minus 1 GHz, and its signal path draws no DC power. Four sg13_lv mixing cells sit at the shunt nodes
of two seven-element low-pass ladders at 50 ohm and 40 GHz: a 0.5 dB Chebyshev gate line that
carries the RF and a Butterworth drain line that carries the LO. Each cell's gate and drain
capacitance is part of its line, with cap_cmim padding making up each shunt. The LO enters and
leaves the drain line through high-pass sections (HPin, HPterm) that present at least 300 ohm at
1 GHz, so the IF sees neither the LO source nor the termination. An LC T-network takes the IF from
the far end of the drain line and returns the rectified LO current to VSS. A beta-multiplier bias
generator with a replica device and a 4-bit rppd ladder sets the gate bias, trimmed by the code pins.

```
 RF --Cdcb-- g1 --Lg12-- g2 --Lg23-- g3 --Lg34-- g4 --Rterm-- gt --Cbyp-- VSS
             |           |           |           |             |
            M1          M2          M3          M4           Rfeed
           (end)      (inner)     (inner)      (end)           |
             |           |           |           |            VB <-- ossel_bias (VDD, TRIM[3:0])
 LO --HPin-- d1 --Ld12-- d2 --Ld23-- d3 --Ld34-- d4 --Lif1-- ifm --Lif2-- Cifo -- IF
                                                 |            |
                                               HPterm     Cif || Lifdc
                                                 |            |
                                               Rlt          VSS
```

The coils are lumped models (Q = 10) outside the drawn core. Each joins two coil pins of the core
through the leads drawn inside it, and its value is the ladder's inductance less those leads
(circuit/ossel_mixer.spice, doc/design_note.rst, RF leads).

## Layout

![The drawn core](doc/ossel_core_layout.png)

The core (ossel_core) is drawn by one Magic script a block under layout/, built from the kit's
device generators, and is 786 by 77.5 um. Each cell sits on its line node: its gate pins are on the
top edge straight above it and its drain pins on the bottom edge straight below it. An inner node
(G2, G3, D2, D3) has two pins 16 um apart, one for each of its coils, joined by a bar along the cell,
so that each lead is in series with its own coil and nothing stands between the cell and the node.
The cells are 71.5, 96 and 79 um apart, so that the pins of each line coil are as far apart as a
two-turn coil of that value at Q = 10 is wide (design/coils.py). The gate line runs along the top
with Cdcb at its left, joined to G1 at cell 1, and the termination row (Rterm, Rfeed, Cbyp's five
units) at its right, joined to G4 at cell 4. The drain line runs along the bottom with the HPin
capacitors beside cell 1 and the HPterm capacitors and Rlt beside cell 4, each joined to its drain
just below its cell. RF enters Cdcb at the left edge, LO leaves the HPin section 15 um from the
bottom-edge LO pin, and the IF filter and the bias generator sit at the right. Every MIM bottom
plate (Metal5) sits on VSS or on a node whose shunt counts it: Cdcb's on G1, the high-pass
capacitors' on HPI and HPT, Cifo's on IFO. The cells' sources, the terminations and the IF filter
return to VSS through Metal1 to Metal4 strips (at most 20 um tall, which needs no slits) between
and beside the cells, under the inner cells' drain leads, under the drain line's gap and out to the
ports, Rlt, Cbyp's substrate ties and the IF filter, never under a gate lead, a drain bar or the
end drains' leads. VSS pins lie on the bottom edge between cells 2 and 3, beside the LO and HPI
pins, between cells 3 and 4, at Rlt, beside the IF filter and at the bias generator, and on the
left edge below RF. The extraction with wire resistance takes the last label of a net as its port,
so the VSS pin between cells 2 and 3 and the second pin of each inner node are drawn last.

Magic extracts no inductance. `make layout` also writes build/layout/ossel_leads.spice (generated
by layout/leads.py from the lead list that the core's script writes, never committed): one
inductor a lead, from its drawn length, width and metal by the straight-bar formula, between the
core's pin and its coil or port. ossel_mixer places it, so every bench, the model, trim and
trimmed benches included, sees the leads; a missing lead file, or one older than the core's GDS,
stops every bench. `make layout-plot` draws the picture above from the GDS.

## Results

The datasheet, doc/datasheet.rst, is the product's reference: every row with its limit, worst
figure and where, the plots, the trim procedure and the model. The figures below come from the
clean-clone CI run (`bash .ci/run`) of commit 57c133c on 2026-12-23, whose `signoff run
signoff/ossel_mixer.toml` (signoff 1.6c) ended in SIGNOFF OPEN on the flat extraction of the drawn
core (Magic, wire resistance and capacitance), with the coil models and the leads' inductance
outside: every row of the specification holds, and what stands open is the end drains' wire
resistance and the planted fault gate_leads_long, which no row catches (below). Stretch rows gate
nothing, and the open items below are the project's own. "Worst" is the worst corner, or the worst
of eight fixed-seed mismatch samples at tt. Code 1000, except the trim rows and the rows at each
corner's trimmed code (0111 at tt, slow and fast).

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Conversion loss at 18 GHz (function_typical, function) | at most 12 dB | 8.71 dB | 9.26 dB | fast |
| Conversion loss at 18 GHz with mismatch, 8 samples | at most 12 dB | | 8.78 dB | tt sample 7 |
| Conversion loss at 6, 12, 18, 24, 30 GHz | at most 12 dB | 7.98 to 9.08 dB | 9.62 dB | 12 GHz, fast |
| Flatness over those five points | at most 3 dB | 1.10 dB | 1.30 dB | slow |
| RF return loss, 6 to 30 GHz, LO applied | -7 dB or better | -10.10 dB | -9.41 dB | slow |
| LO-to-RF isolation, LO 5 to 29 GHz | at least 15 dB | 20.6 dB | 20.4 dB | fast |
| Bias generator power | at most 120 uW at tt | 22.1 uW | | |
| Bias start-up (worse of ramp and zero-current state) | at most 10 us | 3.36 us | 4.08 us | slow |
| Peak voltage on any cell terminal pair, 7 dBm LO (project row) | at most 1.32 V | 1.08 V | 1.16 V | slow |
| DSB noise figure at 18 GHz, estimate from 16 frozen LO phases (stretch) | at most 11 dB | 8.39 dB | 9.35 dB | fast |
| LO return loss at 5, 17, 29 GHz (project stretch row) | -7 dB or better | -7.64 dB | -7.02 dB | slow |
| Trim error after trim, 18 GHz, from the model (slow and fast, 8 samples each) | at most 0.5 dB | | 0.016 dB | slow sample 4 |
| Error before trim, at code 1000 (stretch, printed) | none | | 0.23 dB | largest of the 16 samples |
| Model against transistors at 18 GHz, worst of three unfitted biases | at most 1 dB | 0.11 dB | 0.11 dB | slow |
| Input 1 dB compression (stretch, from the model) | at least -3 dBm | -3.37 dBm | -3.69 dBm | slow, missed at every corner |
| Conversion loss 6 to 30 GHz at the trimmed code (project rows) | at most 12 dB | 7.94 to 8.99 dB | 9.52 dB | 12 GHz, fast |
| Flatness, S11 and isolation at the trimmed code (project rows) | 3 dB, -7 dB, 15 dB | 1.05, -10.25, 20.2 dB | 1.28, -9.54, 20.0 dB | slow, slow, fast |
| Drain wire resistance D2, D3 (project rows) | at most 1 ohm | 0.80 ohm | | |
| Drain wire resistance D1, D4 (project rows) | at most 1 ohm | 2.56 ohm | | open |
| Gate wire resistance G1 to G4 (project rows) | at most 2 ohm | 0.56 to 1.06 ohm | | |
| Source wire resistance of each cell, others open (project rows) | at most 1 ohm | 0.50 to 0.98 ohm | | |
| Return resistance shared by the cells and Cbyp (project row) | at most 1 ohm | 0.077 ohm | | |

The resistance rows come from the resistance bench (bench/resistance.py), which solves the
extracted core's resistor network; it is one netlist at every corner. The end drains' 2.56 ohm
against 1 ohm stays open after five recorded attempts: the next wider drain stack goes over the
end cell's 31.5 fF drain row, and at 1 ohm the 18 GHz loss would be 0.02 dB lower
(doc/design_note.rst, cell wiring resistance and wire resistance of the core).

The planted fault no_startup_injector, which removes the injector from the schematic and the
layout, fails bias_startup in the same run. The planted fault ladder_top_short, which shorts the
top segment of the bias ladder in the schematic and the layout, fails trim: the code voltages of
1000 to 1111 repeat those of 0000 to 0111, and none of the 16 trim runs gives a value. The planted
fault drain_stack_narrow, which draws the inner cells' drain stack at its first width (0.8 um),
fails drain2_path. The planted fault gate_leads_long, which draws the gate line 80 um higher so that
the cells sit 114 to 121 um below their gate pins, is not caught: rf_return_loss holds at -7.28
dB, because each longer lead only lengthens its coil (doc/design_note.rst, RF leads). It stays in
signoff/pending as a miss.

The model and trim benches are command benches (bench/model.py, bench/trim.py). The model bench
fits the Verilog-A model (model/ossel_mixer.va) at each corner from 34 transistor transients of
the whole mixer on the extracted core (25 for the fit, five for compression, four for the
agreement checks); its fit, checks and the grids that show no leaner fit holds are in
doc/model_note.rst. With its 18 GHz fit it also trims the corner and runs the conversion and match
decks at that code (the rows at the trimmed code). The trim bench runs the production trim
procedure (ossel/trim.py, doc/trim.rst) on a model fitted to five transients of each mismatch
sample.

The same CI run took 194.6 CPU-minutes and 1826 s of wall time on 8 cores with nothing else
running, within the aim of 200 CPU-minutes with wire resistance. The match and stress decks and
the point transients take a largest step scaled to the LO period below LO 14 GHz, and the noise
bench runs its transient with KLU (doc/design_note.rst, simulation tolerances and CPU time). The
margin is thin: those changes save about 18 CPU-minutes, and the run of df88217, which shared the
machine with other runs, took 286.8. One 7 ns transient of the whole mixer takes about 40 s of CPU
alone, a third of it for the dense resistor network into which the extraction joins the VSS
terminals of the devices. .ci/run prints the CPU-minutes of every configuration and bench.

The bias bench (`signoff sim signoff/ossel_mixer.toml bias --corner tt,slow,fast --samples 0`, on
the redrawn core with its leads, 2026-12-23, Sparse solver) gives these figures of the generator
with its real load:

| Figure | tt | slow | fast |
|---|---|---|---|
| VB at code 1000 | 0.616 V | 0.696 V | 0.527 V |
| VB at 0000 and 1111 | 0.446 and 0.758 V | 0.536 and 0.829 V | 0.350 and 0.677 V |
| Smallest and largest step | 20.0 and 22.1 mV | 18.3 and 20.5 mV | 21.0 and 23.5 mV |
| Supply sensitivity of VB at code 1000 | 96 mV/V | 112 mV/V | 82 mV/V |
| Supply power | 22.1 uW | 16.0 uW | 29.6 uW |

The generator has 64 MOS fingers (doc/bias.rst). The flat extraction gives every finger its own
device, and a generator idle in every RF transient with more fingers than the cells set most of the
sign-off's CPU time before.

### Drawn blocks

Each drawn block has its own configuration of kind analog in signoff/, which runs the kit's DRC,
LVS against its schematic, extraction and one or more rows on that block alone, at tt, slow and
fast. Every block and the core are DRC clean and match their schematics. Figures from
`signoff run signoff/BLOCK.toml` in the same clean-clone CI run, extracted:

| Block | Row | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| ossel_cell_end | gate node at its bias | at most 94.2 fF | 90.7 fF | 93.8 fF | 87.3 fF |
| ossel_cell_end | drain node | at most 31.5 fF | 31.1 fF | 31.3 fF | 30.9 fF |
| ossel_cell_inner | gate node at its bias | at most 189 fF | 184.7 fF | 188.8 fF | 179.9 fF |
| ossel_cell_inner | drain node | at most 128.7 fF | 123.8 fF | 128.3 fF | 119.5 fF |
| ossel_gate_line | termination seen at G4, 6 GHz | 45 to 55 ohm | 50.1 ohm | 53.6 ohm | 46.6 ohm |
| ossel_drain_line | impedance into HPin and into HPterm at 1 GHz | at least 300 ohm | 335 ohm | 304 ohm | 373 ohm |
| ossel_drain_line | HPin LO loss at 5 GHz (stretch) | at most 1 dB | 1.42 dB | 1.29 dB | 1.57 dB, missed |
| ossel_if_filter | IF loss at 1 GHz with its coils | at most 0.7 dB | 0.94 dB | 0.96 dB | 0.94 dB, open |
| ossel_if_filter | LO rejection at 5 GHz (stretch) | at least 20 dB | 18.4 dB | 19.5 dB | 17.2 dB, missed |
| ossel_if_filter | DC resistance to VSS (stretch) | at most 10 ohm | 9.1 ohm | 9.1 ohm | 9.1 ohm |
| ossel_bias | VB at code 1000 less the best bias | -40 to 40 mV | -4.1 mV | 6.5 mV | 7.8 mV |
| ossel_core | conversion loss at 18 GHz, whole mixer | at most 12 dB | 8.71 dB | 8.27 dB | 9.26 dB |

The cell limits are 90 % of each shunt (the end gate's less the 30 fF that Cdcb's bottom plates put
on G1), which leaves the rest for the core's wiring. The extracted capacitance of every line node
of the whole core against its shunt is in doc/design_note.rst. The planted fault
trim_pins_swapped, in signoff/ossel_core.toml, swaps the TRIM3 and TRIM2 pads of the bias
generator's layout and must fail LVS of the core.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| RF | input | 50 ohm, 6 to 30 GHz, up to -3 dBm | DC blocked by Cdcb |
| LO | input | 50 ohm, 5 to 29 GHz, 4 dBm (RF less 1 GHz) | DC blocked by HPin |
| IF | output | 50 ohm, 1 GHz | AC coupled by Cifo |
| VDD | supply | 1.08 to 1.32 V | bias generator only |
| VSS | ground | 0 V | sources of the cells, terminations, DC return, substrate |
| TRIM3 to TRIM0 | input | static CMOS levels from VDD | binary, a higher code gives a higher gate bias, 1000 is the default |

The core (ossel_core) adds a pin at every coil terminal: G1 to G4, D1 to D4, HPI, HPT, IFM and IFO,
with two pins on each of G2, G3, D2, D3 (one for each coil) and on D4 (Ld34's and Lif1's).

## Use

On a machine of the project's kind (ngspice, Magic, signoff and the IHP SG13G2 kit under
PDK_ROOT), two commands do all the set-up and run the design:

```
make mix18     # draws the core, then the whole mixer at 18 GHz at tt on its extraction, code 1000
make test      # draws the layout, whose lead file a test reads, then the tests
```

Both install the Python packages they need (numpy, scipy, pytest, klayout, matplotlib) first.
`make layout` draws every block and the core, `make model` compiles the behavioural model with
OpenVAF, `make signoff` runs the whole sign-off of the mixer, and `bash .ci/run` is what CI runs:
the tests, the layout, the model, and `signoff run` on every configuration in signoff/, then the
cores, the wall time and the CPU-minutes of every configuration and bench (1826 s and
194.6 CPU-minutes on 8 cores, clean clone of 57c133c). After a whole sign-off run, `make lo-drive` (loss
against LO power) and `make datasheet` redraw the datasheet's plots and tables. The runs behind
doc/design_note.rst are `make design-runs`, `make code-sweep`, `make crossings`, `make nodes`
(line-node capacitance of the extracted core), `make schematic-runs` (figures that read devices
inside the blocks, so they run on the schematic), `make tolerances` (the RF decks at the tight
setting and as the sign-off runs them) and `make rc-compare` (mix18 and match with the core extracted for capacitance
only, against the sign-off's extraction with wire resistance); the
grids behind doc/model_note.rst are `make fits`.

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block; ossel_core and ossel_mixer are the levels above the leaves |
| layout/ | one Magic script a block and the core, their shared drawing helpers (common.tcl), the EXTBlock step for rppd, the layout picture |
| bench/ | ngspice testbenches, measure.py, which reads their rawfiles, and the command benches model.py, trim.py, noise.py and resistance.py with their runner (mixer_runs.py) |
| ossel/ | rawfile reader, tone measurement over whole periods, worst and best picks, the production trim procedure (trim.py), the model's fits and card (model.py), the extracted netlist's resistor network (wires.py) |
| model/ | the Verilog-A behavioural model for OpenVAF and its description |
| signoff/ | the sign-off configurations (the mixer, each drawn block, the core), the locked limits and the list of open items |
| design/ | the design runs behind the design note |
| doc/ | datasheet (with its generator datasheet.py and plots), model note, trim procedure, design note, bias generator, design review, design failures and the layout picture |

## Tools

The project needs ngspice (45 is used), Magic (8.3), OpenVAF (for the model), the IHP SG13G2 kit and `signoff`, the sign-off command that judges every row of
the specification over the corners and mismatch, and the DRC, LVS and extraction of every drawn
block. Only a last line of `SIGNOFF PASS` from `signoff run signoff/ossel_mixer.toml` means signed
off. While open items remain it ends in `SIGNOFF OPEN`, which lists what is still missing. Python 3
with numpy, scipy and pytest runs the measurement code and its tests, and KLayout's Python module
(klayout) adds the rppd blocking layer to Magic's GDS and draws the layout picture, and matplotlib
draws the datasheet's plots.

## Open items

The list that CI prints is signoff/pending. Every part of the specification is built. In short:

- The end drains D1 and D4 have 2.56 ohm of wire resistance to their pins against the project's
  1 ohm rows (five recorded attempts on the end cell's drain stack; 0.02 dB of loss at 18 GHz).
- The end drains D1 and D4 read up to 36.3 and 37.0 fF against their 35 fF shunts (make nodes,
  three recorded attempts on their leads); every other line node is within its shunt.
- Magic extracts no inductance, so the lead file that `make layout` writes stands in for it in every
  bench (listed with a reason starting 'tool:'); the wires inside the core are not modelled.
- The IF filter loses 0.94 to 0.96 dB at 1 GHz against the plan's 0.7 dB (three recorded
  attempts), and rejects only 17.2 dB of 5 GHz LO at fast against 20 dB. HPin loses 1.57 dB of
  5 GHz LO at fast against the plan's 1 dB. None of these moves a row of the specification, which all hold.
- The stretch row compression is missed at every corner: the model's P1dB is -3.37, -3.69 and
  -3.06 dBm at tt, slow and fast against -3 dBm (doc/model_note.rst).
- The planted fault gate_leads_long (the cells 114 to 121 um below their gate pins) is not caught
  by rf_return_loss, which it was meant to fail (doc/design_note.rst, RF leads).
- CI takes 1826 s and 194.6 CPU-minutes on 8 cores with wire resistance (clean clone of 57c133c),
  within the 200 CPU-minute aim by 5.4 and over the 30-minute aim (1891 s and 195.6 CPU-minutes
  on a second clean clone, of 3821121, and 1792 s and 190.0 on one of 6c4f680); on a 2-core machine it would take about 100 minutes.
- signoff's report gives each check's wall seconds but no CPU time of a bench, so .ci/cpu.py
  measures it (listed with a reason starting 'tool:').
