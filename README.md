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

The coils are lumped models (Q = 10) outside the drawn core and connect between core pins.

## Results

Figures from `signoff run signoff/ossel_mixer.toml` (signoff 1.6c, run on 2026-12-22, ending in
SIGNOFF OPEN) at tt, slow and fast, on the schematic with estimated wire loads. No block is drawn
yet, so none of these is from an extracted layout. Code 1000 throughout. "Worst" is the worst corner, or the worst of
eight fixed-seed mismatch samples at tt.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Conversion loss at 18 GHz (function_typical, function) | at most 12 dB | 8.39 dB | 8.91 dB | fast |
| Conversion loss at 18 GHz with mismatch, 8 samples | at most 12 dB | | 8.46 dB | tt sample 8 |
| Conversion loss at 6, 12, 18, 24, 30 GHz | at most 12 dB | 7.60 to 8.72 dB | 9.10 dB | 12 GHz, fast |
| Flatness over those five points | at most 3 dB | 1.12 dB | 1.23 dB | slow |
| RF return loss, 6 to 30 GHz, LO applied | -7 dB or better | -9.94 dB | -8.82 dB | slow |
| LO-to-RF isolation, LO 5 to 29 GHz | at least 15 dB | 21.0 dB | 20.5 dB | fast |
| Bias generator power | at most 120 uW at tt | 17.3 uW | | |
| Bias start-up (worse of ramp and zero-current state) | at most 10 us | 4.89 us | 5.78 us | slow |
| Peak voltage on any cell terminal pair, 7 dBm LO (project row) | at most 1.32 V | 1.08 V | 1.19 V | slow |
| DSB noise figure at 18 GHz, estimate from 16 frozen LO phases (stretch) | at most 11 dB | 8.17 dB | 9.26 dB | fast |
| LO return loss at 5, 17, 29 GHz (project stretch row) | -7 dB or better | -7.24 dB | -5.96 dB | slow, missed |
| Trim error after trim | at most 0.5 dB | | | not built |
| Model against transistors | at most 1 dB | | | not built |
| Input 1 dB compression (stretch, from the model) | at least -3 dBm | | | not built |

Every row also holds at the four crossings of design/crossings.toml (`make crossings`), with the
worst conversion loss 9.22 dB; doc/design_note.rst has those figures.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -20 C | res, cap and hbt wcs |
| fast | ff | 1.32 V | 85 C | res, cap and hbt bcs |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| RF | input | 50 ohm, 6 to 30 GHz, up to -3 dBm | DC blocked by Cdcb |
| LO | input | 50 ohm, 5 to 29 GHz, 4 dBm (RF less 1 GHz) | DC blocked by HPin |
| IF | output | 50 ohm, 1 GHz | AC coupled by Cifo |
| VDD | supply | 1.08 to 1.32 V | bias generator only |
| VSS | ground | 0 V | sources of the cells, terminations, DC return, substrate |
| TRIM3 to TRIM0 | input | static CMOS levels from VDD | binary, a higher code gives a higher gate bias, 1000 is the default |

The core (ossel_core) adds a pin at every coil terminal: G1 to G4, D1 to D4, HPI, HPT, IFM and IFO.

## Use

On a machine of the project's kind (ngspice, signoff and the IHP SG13G2 kit under PDK_ROOT), two
commands do all the set-up and run the design:

```
make mix18     # the whole mixer at 18 GHz at tt: conversion loss at code 1000
make test      # the measurement package's tests
```

Both install the Python packages they need (numpy, scipy, pytest) first. `make signoff` runs the
whole sign-off, `make design-runs`, `make code-sweep` and `make crossings` repeat the runs behind
doc/design_note.rst, and `bash .ci/run` is what CI runs.

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block; ossel_core and ossel_mixer are the levels above the leaves |
| bench/ | ngspice testbenches and measure.py, which reads their rawfiles |
| ossel/ | rawfile reader, tone measurement over whole periods, worst and best picks |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| design/ | the design runs behind the design note |
| doc/ | design note, bias generator, design review and design failures |

## Tools

The project needs ngspice (45 is used), the IHP SG13G2 kit and `signoff`, the sign-off command that
judges every row of the specification over the corners and mismatch. Only a last line of
`SIGNOFF PASS` from `signoff run signoff/ossel_mixer.toml` means signed off. While open items
remain it ends in `SIGNOFF OPEN`, which lists what is still missing. Python 3 with numpy, scipy and
pytest runs the measurement code and its tests.

## Open items

The list that CI prints is signoff/pending. In short:

- The trim procedure, the Verilog-A model and their command benches are not written, so the rows
  trim, pretrim, model_agreement and compression have no figure yet.
- No block is drawn. Every leaf, and the assembled core with its wiring, still needs a Magic
  layout, a configuration of kind analog (DRC, LVS, extraction) and the rows on its extracted
  netlist.
- The conversion and match benches must also run at the code that trim picks for each corner.
- The LO return loss misses -7 dB at slow (5 GHz), because the first two cells absorb most of the
  LO at the bias that gives the lowest loss.
- Two planted faults wait for their parts (the ladder short for the trim row, a circuit slip that
  moves a model figure) and one for the layout. The start-up fault is in place.
- The datasheet is not written.

The design is described in doc/design_note.rst (cell sizing, line loss, coil model, LO drive),
doc/bias.rst (the bias generator), doc/design_review.rst (the review's cases and their status) and
doc/failures.rst (design failures met so far).
