Design failures
===============

Each failure met while building the mixer, with its cause and fix. An entry that is not fixed says
where it stays open.

Coil resistance undefined
   The coil model would not load: ``pi`` is not defined inside a subcircuit's parameter
   expressions in ngspice 45. The constants are written out as numbers (6.2832e9 for 2 pi times
   1 GHz).

rppd taken as a node
   An rppd written with two terminals made ngspice read the model name as the third node and stop
   with "unknown subckt". rppd has a third terminal for the substrate, tied to VSS everywhere.

Rawfile names in loops
   ``write conversion_$rf.raw`` inside a ``foreach`` made ngspice look up a variable called
   ``rf.raw`` and write nothing. The benches write rawfiles with no extension
   (``write conversion_$rf``).

Leak measurement judged against itself
   The IF power in the LO source sits 35 to 45 dB below the IF port, and its own drift between two
   windows reached 3 dB at some corners, so a settling check relative to itself failed the
   conversion bench. Small leaks are now judged against the IF port's amplitude: the change
   between windows must stay 40 dB below the IF.

Gate bias off centre
   The first bias generator put code 1000 at 0.50 V, against a best bias with the LO on of about
   0.62 V at tt, 0.69 V at slow and 0.52 V at fast. At the fast corner a fixed 0.66 V gate bias
   gave 12.3 dB at 18 GHz and 13.0 dB at 30 GHz. R_base was lengthened from 32.4 to 120 um, which
   puts code 1000 at 0.618 V at tt, 0.729 V at slow and 0.500 V at fast, and every conversion row
   met with margin.

Start-up fallback setting
   ``optran 0 0 0`` also switches off Newton, gmin and source stepping, so every operating point
   fell through to the transient fallback. The benches use ``optran 1 1 1 0 10u 0``, where a step
   size of 0 is what turns the fallback off.

Start-up keeper that served only a fault
   Without a keeper the beta multiplier started from the models' sub-threshold leakage (4 us at
   fast), so removing the injector would not have failed the start-up row at fast. A weak keeper
   was added to hold the loop off until the injector acted, which made the zero-current state a
   held state and start-up a race between two devices. The keeper is removed. The injector starts
   the loop within about 0.1 us at tt, and without the injector the loop takes about 30 us at tt
   and never starts at slow, so the planted fault still fails its row. No half-started state came
   back in coarse-step ramps, a 2 ms ramp or a DC sweep of VDD at the corners and crossings.

Reference operating point landing on the off state
   With the start-up device removed, the start-up bench's separate operating point found the
   zero-current state, and a stuck generator looked settled. The operating point is steered to the
   running state by ``.nodeset``.

LO absorbed by the first cells
   At the bias that gives the lowest loss the cells conduct at zero drain voltage, so the first
   two take most of the LO above 17 GHz and the last drains swing 0.07 to 0.16 V. The LO return
   loss missed -7 dB at slow (-6.84 dB on the core before its RF leads were redrawn). Conversion
   loss still met every row with 3 dB of margin. Not fixed as such: on the redrawn core, with its
   leads in the line, the stretch row holds at slow by 0.02 dB (clean-clone CI run of 57c133c), and
   the open item lo_return_loss was dropped.

Stale load on VB
   The bias and start-up benches hung 200 kohm and 5 pF on VB, while the gate line feeds VB
   through 10 kohm into 6.75 pF with the cells' gates behind Rterm. Both benches now load VB with
   the whole mixer, RF and LO at 0 V through 50 ohm. With the first bias generator start-up then
   took 5.0 to 6.0 us, set by VB's own time constant of about 1.1 us.

Devices drawn at the origin
   The kit's Magic generators draw at the origin whatever the box, so every device of a block
   landed on top of the others. Each device is drawn once into a child cell named after its block
   and placed with ``getcell``.

Stale child cells
   ``make`` deleted only a block's top .mag, so ``load`` picked up device cells from an earlier run
   and the generator drew over them; an end drain read 5.0 fF of wiring instead of 2.4 fF. Each
   script empties every cell that it draws before drawing.

Paint over a via
   Painting Metal2 over an existing Via1 erased the via and left the drains floating. The scripts
   paint metal first and vias last.

Drain contact stripes
   The generator's full-length source and drain contact stripes face each other and added about
   5.3 fF to the end drain, whose whole room was 3.4 fF. Contacts now cover 40 % of each finger,
   drains at the bottom and sources at the top, and the drain rises in one narrow stack to
   TopMetal2, which brings the end drain's wiring to 3.1 fF.

Pins clipped or shrunk
   A TopMetal1 label over a top plate that lives in a child cell was clipped to the parent's own
   TopMetal1, and a Metal2 label box that held a Via1 shrank to a 0.1 um strip. TopMetal1 is
   painted over the top plates in the parent, and pin areas are kept clear of vias.

MIM spacing at a pin stub
   An IF pin stub placed at a MIM corner broke the 0.6 um TopMetal1-to-MIM space. The stub crosses
   the MIM edge in the middle of a side.

High-pass sections under 300 ohm after extraction
   The extracted D1-to-HPI plate coupling (2.2 fF) took the impedance into each section to 298.7
   ohm at slow. The inner capacitors were cut from 17.5 to 17.35 um, which gives 304 ohm.

IF filter over its loss budget
   The plan gives the IF filter at most 0.7 dB of loss at 1 GHz with its coils, and the drawn
   filter misses it (README, Drawn blocks). The series resistance of the Q = 10 coils takes most of
   the budget (doc/design_note.rst, IF filter). Three searches were recorded on the filter's own
   bench, extracted for capacitance only. The first-cut values (Cif 2.7 pF, Cifo 4.05 pF) gave
   0.87 dB. Cif, Cifo and extra capacitors at the filter's pins (a shunt at IFO, a shunt at IF, a
   trap across IFM and IFO) never went below 0.870 dB. Coil values that keep 20 dB of 5 GHz
   rejection and 10 ohm to VSS never went below 0.81 dB. Not fixed: the row stays open in
   signoff/pending (if_loss). The conversion loss includes the filter and holds its row.

Termination low after extraction
   Rterm read 49.25 ohm at tt and 45.3 ohm at fast with the heads' model and the G4 padding. Its
   length went from 0.69 to 0.71 um, which gives 50.3 ohm at tt and 46.3 to 54.2 ohm over the
   corners.

Bias generator layout
   Metal2 rails with undersized Via1 strips left the substrate and the n-well unconnected to their
   pins, which LVS caught. The generator's gate pad on the 0.15 um devices sat 0.145 um from their
   contact pads against a 0.18 um rule, and the script trims it. The latch-up rule needed extra
   substrate ties under the NMOS row and above the replica.

Leaf ports read at the wrong scale
   The core reads each leaf's port boxes from its .mag, and Magic writes a .mag at half the grid
   (``magscale 1 2``) only where the cell needs it. The IF filter was written at the full grid, so
   its ports were read at half their place and the core's IF pins landed beside the filter's. The
   core now reads each file's magscale.

Inner net names on the extracted core
   The start-up bench's ``.ic`` and ``.nodeset`` named the bias generator's nets hierarchically
   (``xb.xcore.xbias.pg``), which ngspice rejects once the core is one flat extracted subcircuit.
   The benches name them as the extraction does (``xb.xcore.xbias_pg``), which is also what the
   rawfiles carry.


Quadratic bias fit
   The model's loss was first a least-squares quadratic in VB over the fitted axis, as the plan
   named it. The loss rises about four times faster above the best bias than below, so the
   quadratic missed the transistor points by up to 1.43 dB, put its minimum 38 to 55 mV low and
   agreed with a fresh transistor run at tt to only 0.71 dB; the trim on it picked codes one to
   two steps low. The model now takes the quartic through the five points and holds VB to the
   axis (doc/model_note.rst, review case M1): 0.19 dB at tt.

Cubic past its range
   Run from -30 to +10 dBm, the model's cubic folded back above about +4 dBm and its loss fell to
   6 dB at +10 dBm. The cubic has since been replaced by a limiter, which does not fold back.

Cubic compression reached 1 dB too late
   The cubic fitted to the transistor sweep at 1 to 3 dB of compression put the model's P1dB 0.96
   to 1.34 dB above the transistors' (-3.37 against -4.49 dBm at tt in the clean-clone CI run of
   57c133c). The transistors compress earlier and more gently than a cubic, and their own P1dB,
   read linearly between sweep points 3 dB apart, was itself 0.14 to 0.17 dB low. The model now
   compresses through a limiter of the Rapp form with its smoothness fitted, and the sweep adds two
   transistor points either side of the estimated P1dB, read between them (doc/model_note.rst,
   Compression).

LO power as a corner parameter
   ``signoff sim ... mix18 --at plo=...`` was refused: the mix18 deck reaches ``plo`` only through
   mixer_ports.inc, and signoff requires the deck itself to use it. The LO drive sweep is a bench
   of its own (bench/lo_drive.sp) that steps the LO power with ``alterparam`` in one run.

Start-up sense weaker than its sink
   In the redesigned bias generator the sense device xmps first copied half the loop current (one
   4 um finger). The always-on sink xmns then held snb at 0.69 V at tt, so the injector stayed half
   on (its gate at 0.51 V at tt and 0.73 V at slow), VB sat about 10 mV high at tt and its supply
   slope reached 362 mV/V at slow. xmps copies twice the loop current again (two 8 um fingers):
   snb sits within 20 mV of VDD and the injector's gate within 0.2 mV of VSS.

Diode bridge on an outer stripe
   The bias layout script bridges a diode-connected device's drain stripes to its gate strap. In
   the redesigned mirrors the drains are the outer stripes of each two-finger unit, where the
   bridge met the strap only along the strap's edge beside its end, and KLayout found Metal1
   narrower than 0.16 um at seven places (M1.a). The bridge now overlaps the strap's whole height.

Bias generator fingers that set the CPU time
   The first bias generator had 352 MOS fingers, idle in every RF transient, and the flat
   extraction makes every finger a device of its own: they were 352 of the first core's 472 MOS
   fingers, and its clean-clone CI took 358 CPU-minutes and 2881 s. The generator was redesigned
   with 64 fingers (doc/bias.rst), and one 10 ns transient of the whole mixer at tt fell from 85.9 s
   to 33.4 s of CPU (``signoff sim signoff/ossel_core.toml mix18 --corner tt``, extracted for
   capacitance only, before and after).

Termination high once contacts were extracted
   With wire resistance extracted, the gate line's termination seen at G4 rose from 50.3 to
   54.2 ohm at tt and 58.0 ohm at slow, out of its 45 to 55 ohm row: the rppd model leaves out its
   own contacts once the extracted wires hold them (``postsim=1``), and the extracted heads, with
   15 ohm a poly contact and 9 ohm a via cut, give more than the model did. Rterm is 0.63 um
   long (was 0.71 um), which gives 50.1, 53.6 and 46.6 ohm at tt, slow and fast
   (``signoff sim signoff/ossel_gate_line.toml termination``). Rlt, drawn the same way, is 0.61 um
   (was 0.69 um).

Return through one narrow bus
   With wire resistance extracted, the first drawn core lost 3.6 dB at 18 GHz and 5.3 dB of
   LO-to-RF isolation to its wires. All the cells' sources reached its one VSS pin through a 1.2 um
   Metal2 bus (10.1 ohm), and each drain went up one narrow via stack (11.4 to 12.6 ohm). The cells'
   drains and sources were rewired (doc/design_note.rst, Cell wiring resistance), and Metal1 to
   Metal4 strips now return every source to VSS pins along the edges (doc/design_note.rst, Wire
   resistance of the core).

End drain resistance over its row
   The end drains D1 and D4 miss the project's 1 ohm rows (drain1_path, drain4_path). Their
   diffusion contacts alone take 0.71 ohm, and each ohm removed costs about 0.5 fF of the end cell's
   31.5 fF drain row. Five via stacks were drawn on the end cell with the rest of the cell
   unchanged. The drawn one, a 4.5 um block under 4.0 um of TopMetal, is the widest that stays
   within the row (doc/design_note.rst, Cell wiring resistance). The other four, with the drain
   resistance and the drain node at slow on the cell's configuration:

   ==========================================  ========  =============
   Stack (Metal2 to Metal5 block, TopMetal)    Drain     Node at slow
   ==========================================  ========  =============
   2.1 um, 2.1 um (one TopVia2)                4.60 ohm  29.44 fF
   4.1 um, 4.0 um (two TopVia2)                2.52 ohm  31.18 fF
   4.9 um, 4.0 um                              2.33 ohm  31.50 fF, over
   6.0 um, 6.0 um (three TopVia2)              2.01 ohm  32.23 fF, over
   ==========================================  ========  =============

   On earlier drafts, dropping the Metal1 bar saved about 0.5 fF for 0.2 to 0.3 ohm more, a Metal3
   bar over the drain bar cost about 1 fF an ohm, as the stack does, and a Metal2 skirt around the
   stack saved nothing. Not fixed: the rows stay open in signoff/pending, and at about 1 ohm the
   18 GHz loss would be 0.02 dB lower (doc/design_note.rst, Wire resistance of the core).

VSS plates that needed slits
   The first VSS mesh joined the plate right of the last cell with a plate down to Rlt into a
   42 um square, and KLayout asked for slits in Metal1 to Metal4 (Slt.c, wider than 30 um). Its
   via arrays also overlapped the gate line's substrate-tie stacks and the inner cell's VSS strap,
   which broke via spacing (V1.b, V2.b, V3.b). The plate down to Rlt is 24 um wide, no plate is
   wider than 30 um in both directions, and the mesh's vias stop short of every leaf's.

Model bench lost to a process that ended
   A model bench run at fast stopped with "No such process: '/proc/19566/comm'". The bench counts
   the ngspice processes on the machine before it starts one, and Path.glob over /proc raised when
   a process ended while its folder was being listed. /proc is now listed once and each process is
   read on its own, so one that ends in between is skipped.

Trim runs lost to a solved singular matrix
   The first clean-clone run with wire resistance lost two of the 16 trim samples at slow: ngspice
   warned of a singular matrix while it searched an operating point (the code voltages of sample
   6, and the initial point of a transient of sample 8), then solved it by gmin or source stepping,
   and the command benches failed on any such warning. The extraction numbers and orders the
   netlist's pieces differently from one run to the next, so the warnings came and went with the
   run. A singular matrix now fails a run only when no later stepping in its log completes
   (bench/mixer_runs.py, tests/test_run_log.py); errors, aborted runs and time steps too small
   still fail it.

Gate straps between the nodes and their shunts
   The first drawn core put each cell 109 to 117 um below its gate pins on a 3 um TopMetal1 strap,
   about 0.1 nH between the line node and its 138 to 210 fF shunt, and its G3 and G4 pins 31 um
   apart, closer than a coil is wide. No bench saw it, since Magic extracts no inductance. A copy of
   the whole mixer on that core at tt with series inductors at G1 to G4 gave cl_30g 8.19 dB,
   flatness 1.00 dB and S11 -10.43 dB with 0.05 nH each, and 14.55 dB, 7.60 dB and -1.67 dB
   (30 GHz) with 0.10 nH each. Each cell now sits on its line node with its pins straight above and
   below it, every lead is in series with a coil, and the coils are shortened by the drawn leads
   (doc/design_note.rst, RF leads).

End drains over their shunts
   On the redrawn core the end drains D1 and D4 read over their 35 fF shunts at every corner
   (doc/design_note.rst, Line nodes). The end cell alone nearly fills its 31.5 fF row, and its lead,
   the join to the high-pass capacitor and that capacitor's plate take the rest. Three lead layouts
   were read with ``make nodes``. A bar along each end cell's drain with two 4 um leads, as on the
   inner cells, gave D1 36.2 to 36.9 fF and D4 39.5 to 40.2 fF. One 2 um lead straight down from
   each end cell, with the high-pass joins 3 um tall and 2.7 um below the cells and Lif1's pin on a
   branch at the bottom edge, gave D1 35.6 to 36.3 fF and D4 37.0 to 37.7 fF. The HPterm section
   moved from 12 to 7 um beside cell 4, as HPin is beside cell 1, is drawn. Not fixed: a narrower
   end-cell drain stack would take off a few tenths of a fF at the price of the end drains'
   resistance rows, which are already open, and the miss stays in signoff/pending (line_nodes).

Bias deck stalled under KLU on the redrawn core
   On the core redrawn with each cell on its line node, the bias bench at tt ran past signoff's
   30-minute limit in the clean-clone CI run of f6190d0, and failed three of its 16 code operating
   points (gmin and source stepping both failed); ``make crossings`` lost its bias bench the same
   way at all four crossings. The same deck with the leads shorted failed the same way, and with
   the first core's netlist it ran 10 ns of its start transient in 20 s but took 7,419 Newton
   iterations for 177 time points. With Sparse in place of KLU, 10 ns took 0.6 s and 119
   iterations, and the whole deck 14 s with every code. The bias deck now sets ``.options sparse``
   after the sign-off's options, as the noise deck then did; the RF decks keep KLU.

A coarser step moved the LO match across its row
   A first cut of the scaled largest step let RF transients at LO 5 GHz take up to 3 ps. In
   ``make tolerances`` at slow the pump deck's LO match at 5 GHz moved from -7.024 dB (1 ps) to
   -6.988 dB, across the -7 dB of the stretch row lo_return_loss, which the figure at 1 ps meets by
   0.02 dB: the step, not the design, would have decided the row. The step is now held to 2 ps, the
   pump deck keeps 1 ps, and the conversion deck, whose IF leakage figures moved by 2.4 to 4.3 dB,
   keeps 1 ps too (doc/design_note.rst, simulation tolerances).

The noise deck's transient under Sparse
   KLU has no .noise, so the noise deck set ``.options sparse`` for the whole deck, and its 10 ns
   transient of the whole mixer took 167 s at tt (56 s with KLU); the 16 frozen points after it
   take about 2 s. Setting ``option sparse`` and ``reset`` after a KLU transient in the same deck
   left KLU in place, and every .noise stopped. The noise bench is now a command bench
   (bench/noise.py): bench/noise.sp runs the transient with KLU, and bench/noise_points.sp loads
   its rawfile and runs the frozen points with Sparse. At tt the noise figure read 8.3849 dB
   against 8.3857 dB before, in 68 s of CPU against 184 s
   (``signoff sim signoff/ossel_mixer.toml noise --corner tt``, before and after).

VSS network that filled the factoring
   The core's first VSS strips carried via columns every 6 um and met the cells' edge straps along
   their whole height. The extraction kept 3,477 VSS resistors on 211 nodes, and a 7 ns transient of
   the whole mixer spent about 14 of its 40 s of CPU factoring. Fewer via columns or cross bridges
   alone saved nothing, or lifted cell 4's source path over its 1 ohm row (1.00 to 1.05 ohm with
   vias or bridges only at the strips' ends, every 18 um or on Metal2 alone). The strips now stop
   0.6 um short of the edge straps and join them by bridges without vias, with via columns every
   12 um and the bias generator's return on Metal2 alone: 2,364 resistors on 187 nodes, 9 % fewer
   instructions a Newton iteration, every resistance row within 0.003 ohm and the RF rows within
   0.002 dB (mix18 and match at tt, before and after).

Gate strap beside the source bar
   The cells' gate strap rose from Metal1 to TopMetal1 over one box from the gate contacts up,
   which put its Metal2 and Metal3 0.21 um above the source bar, both lines wider than 0.39 um and
   side by side over 8 um or more, against 0.24 um (M2.e and M3.e, in both cells and so four times
   in the core). signoff's drc passed it: the kit's deck measures these rules with shielding, and
   the wide part's own edges hide the space (README, Tools). The strap's Metal2 and up now start
   0.25 um above the bar, layout/wide_space.py checks those rules without shielding on every drawn
   block, and the gate nodes read 0.7 fF (end cell) and 1.7 fF (inner cell) lower at slow
   (``signoff run`` of both cell configurations, before and after).
