Design note
===========

The two ladders fix the line inductances and shunts at 50 ohm and 40 GHz. The sizes they leave open
are the cells, the padding that makes up each shunt, the high-pass sections, the IF network and the
drawn core's leads and wiring, and this note gives the reason for each of them and the record of
the make targets behind them. The sign-off's row figures are in the datasheet (doc/datasheet.rst,
Specification), the drawn blocks' own rows in the README (Drawn blocks) and the bias generator's
figures in doc/bias.rst.

Cell widths
-----------

The cells are sized by three limits together. Their capacitance must fit the line shunts, the
4 dBm LO must still swing the drains, and their gate-to-drain coupling sets the LO-to-RF isolation.
``make design-runs`` (design/runs.py) swept the finger count of the end cells (M1, M4) and the inner
cells (M2, M3) at 2 um a finger on the first cut's schematic at tt, with the gate bias held by a
fixed source and the padding recomputed so that each node keeps 90 % of its shunt. RF was 18 GHz at
-33 dBm and LO 17 GHz at 4 dBm. The run prints 36 cases. Eight of them are given below as changes
against the chosen cells (16 and 40 fingers at 0.62 V):

===========  =============  ========  =========  ========  ==============
End fingers  Inner fingers  Bias (V)  Loss (dB)  S11 (dB)  Isolation (dB)
===========  =============  ========  =========  ========  ==============
8            20             0.62      +2.02      +0.8      +6.9
8            40             0.62      +0.59      -0.4      +0.7
12           30             0.62      +0.69      +0.4      +2.9
12           50             0.62      +0.05      -0.9      -0.9
16           30             0.62      +0.34      +0.4      +1.6
16           40             0.55      +0.41      +0.7      +0.6
16           40             0.70      +1.52      -0.3      -0.4
16           50             0.62      -0.15      -0.9      -1.3
===========  =============  ========  =========  ========  ==============

The chosen cells are 16 fingers (32 um) at the ends and 40 fingers (80 um) inside, 224 um in all.
Going to 50 inner fingers gains 0.15 dB and costs 1.3 dB of isolation. The end cell's drain with
its wiring fills the 31.5 fF row of its cell configuration (90 % of the 35 fF end shunt), so the
end cell has no drain padding.

The best gate bias at 18 GHz with the LO on, found by hand runs of the first cut's netlist over
0.45 to 0.80 V, is about 0.62 V at tt, 0.69 V at ss and -20 C, 0.64 V at ss and 85 C, and 0.52 V
at ff and 85 C (res and cap at each corner's own setting). The spread follows the cells' threshold,
which the replica in the bias generator tracks. The tt, slow and fast values are the gate bias of
the cell configurations and the reference of the bias generator's row vb_code_1000
(signoff/ossel_bias.toml). On the present core the trim bench's best continuous bias lies about
20 mV lower at slow and at fast (doc/datasheet.rst, Trim). At the best bias the cells conduct at
zero drain voltage, so the first two cells take most of the LO above 17 GHz (doc/failures.rst, LO
absorbed by the first cells).

Coil model and line loss
------------------------

Every coil is a lumped model with Q = 10 (circuit/ossel_coil.spice): a parallel resistance for
Q = 10 at the frequency the coil carries and a series resistance for Q = 10 at 1 GHz. A plain
series resistance for Q = 10 at the carried frequency would put LO-frequency resistance in the IF
path. On the first cut at tt (``make design-runs``, RF 30 GHz, LO 29 GHz) it gave 0.41 dB more
conversion loss, an S11 0.7 dB lower and 0.4 dB less isolation than the committed model.

With the gate bias at 0 V the cells are off and the lines and coils alone carry the signal. The
same run drives one port at a time of the first cut with an incident wave of 1 V and prints the
voltage at each cell node from 6 to 30 GHz. At 30 GHz the last gate sees 3.7 dB less than the
incident wave and the last drain 2.8 dB less, the coil loss and ripple that the conversion budget
allows for. With the gate bias at 0.62 V and the LO off the channels conduct at zero drain voltage
and the drain line loses 10 to 20 dB to d4, which the run prints too.

High-pass sections
------------------

HPin and HPterm are the same section at the two ends of the drain line: a series cap_cmim, a shunt
coil to VSS and a second series cap_cmim. Each must present at least 300 ohm to the drain line at
1 GHz at cap wcs, so that the IF sees neither the LO source nor the termination, and the plan gives
it at most 1 dB of LO loss from 5 to 29 GHz. ``python3 design/runs.py sections`` (``make
design-runs``) sizes the section between 50 ohm with a Q = 10 shunt coil over the capacitor corners:
outer capacitors of 19.1 um (0.55 pF), a 1.83 nH coil and inner capacitors of 17.35 um (0.45 pF).
The worst loss is at 5 GHz, and the best that such a section reaches there over the corners is
1.14 dB, with the coil's parallel resistance only. A three-element section with a Q = 10 coil
therefore cannot hold both the 300 ohm and the 1 dB budget at cap bcs. A fourth element or a
higher-Q coil would close it. The extracted figures are in the README (Drawn blocks), and the miss
is listed in signoff/pending (hpin_lo_loss).

The inner capacitors' top plates face D1 and D4, whose 35 fF shunts have no room for a bottom
plate, and their size allows for the extracted plate coupling (doc/failures.rst, High-pass sections
under 300 ohm after extraction).

IF filter
---------

The IF network is a T. Lif1 (5 nH) runs from D4 to IFM, Cif (2.7 pF) and Lifdc (9.5 nH) resonate in
parallel at 1 GHz from IFM to VSS, and Cifo (4.05 pF) resonates at 1 GHz with Lif1 and Lif2 (2 nH)
in series on the way to the IF port. Lifdc returns the rectified LO current to VSS, and Cifo keeps
DC off the IF load. The plan gives the filter at most 0.7 dB of loss at 1 GHz with its coils, at
least 20 dB of rejection of 5 GHz LO and at most 10 ohm to VSS.

The series resistance of the Q = 10 coils alone costs about 0.37 dB in Lif1 and Lif2 and about
0.4 dB in the Lifdc tank (597 ohm at 1 GHz), so no choice of the filter's capacitors meets the loss
budget (doc/failures.rst, IF filter over its loss budget). The extracted figures are in the README
(Drawn blocks). The conversion loss includes the filter and holds its row. A 0.5 pF cap_cmim from
IFM to IFO, in parallel with Lif2, would raise the 5 GHz rejection at fast to about 36 dB for
0.01 dB more loss (estimated on the schematic, not built).

Line nodes
----------

Each line node's shunt is made up of the cell's gate or drain capacitance, cap_cmim padding and
the core's wiring. Each cell's own configuration holds its node to 90 % of the shunt and leaves
the rest for the core's wiring (README, Drawn blocks). Every MIM bottom plate (Metal5) sits on VSS or on a node
whose shunt counts it: Cdcb's on G1, the high-pass capacitors' on HPI and HPT, and Cifo's on IFO.
The padding:

- End cell gate: 4.65 um square (about 32 fF), which brings the cell's gate node to 90 % of the
  138 fF end shunt less 30 fF set aside for Cdcb's three bottom plates on G1 (about 10 fF a 30 um
  plate).
- G4: a 3.9 um pad (23 fF) in the gate line, which with the G4 wiring matches Cdcb's plates on G1,
  so one end cell serves both ends.
- End cell drain: none. The device and its wiring fill the row, and the smallest unit is 6 fF.
- Inner cell: 5.45 um square on the gate (45 fF) and 5.15 by 5.2 um on the drain (40 fF).

``make nodes`` runs bench/core_nodes.sp on the extracted core. Each line node is driven by a small
signal at 18 GHz with the other line nodes held at their bias (gates at 0.62 V, drains at 0 V), and
the far plates of Cdcb and the high-pass capacitors follow their node, so that only their plate
loads count. The figure includes the devices, the padding and all the extracted wiring and plates.
G4 also carries the termination branch (Rterm into Cbyp), about 4.6 fF at 18 GHz. With wire
resistance extracted the followers drive those plates through the wires, so G1, D1 and D4 read
wrongly there (117, 35 and 44 fF at tt). The table therefore gives the core extracted for
capacitance only (design/nodes_capacitance.toml) and, for the nodes without a series capacitor, the
sign-off's extraction as well (design/nodes.toml), both run on commit 6b97379.
In fF:

======  =====  =====  =====  =====  =====================================
Node    Shunt  tt     slow   fast   With wire resistance, tt, slow, fast
======  =====  =====  =====  =====  =====================================
G1      138    128.6  130.3  126.9
G2, G3  210    190.3  190.8  189.5  190.2, 190.7, 189.5
G4      138    130.0  132.8  127.6
D1      35     35.9   35.6   36.2
D4      35     36.6   36.3   37.0
D2, D3  143    131.6  134.8  128.5  128.8, 133.3, 124.2
======  =====  =====  =====  =====  =====================================

Every gate node and the inner drains are within their shunts. The end drains stand over theirs,
since the end cell alone nearly fills its row and its lead, the join to the high-pass capacitor and
that capacitor's plate take the rest (doc/failures.rst, End drains over their shunts).

RF leads
--------

At 6 to 30 GHz a wire is a circuit element, and Magic extracts none of its inductance. The core is
drawn so that every lead is in series with a coil and none stands between a cell and its shunt:

- Each cell sits on its line node, its gate pins on the top edge straight above it and its drain
  pins on the bottom edge straight below it. An inner node (G2, G3, D2, D3) has two pins 16 um
  apart, one for each coil, each on its own lead from a bar along the cell. G1 and G4 have one pin
  each. Cdcb and the RF entry join G1 at cell 1, and the termination joins G4 at cell 4, each
  through a TopMetal1 L from its block's pin to the cell's gate pin. D1 has one pin, and the HPin
  capacitors' top plate joins its lead 2.7 um below cell 1. D4 has Ld34's pin and, 3 um beside it,
  Lif1's, whose short branch leaves the same lead at the bottom edge (Lif1 is a 5 nH IF choke). The
  HPterm capacitors join 2.7 um below cell 4.
- The line coils outside the core are the ladder's inductances less the leads in series with them
  (circuit/ossel_mixer.spice gives each value and the leads it takes off), so a core drawn with
  other leads detunes the line. tests/test_coil_leads.py holds every such coil to its ladder value
  less the leads of the core as built (``make test`` draws the layout first), so a redrawn core
  fails the tests until its coils are set again. The sign-off's own benches do not check this, and
  a planted fault, built on a copy, runs no tests. Lifdc stays at 9.5 nH, because the IFM lead joins
  all three IF coils to Cif and is in series with none of them alone.
- The gate leads are 34 to 41 um long, since the gate line's MIM row is 31 um tall, and the drain
  leads 20 to 23 um. Both exceed the 20 um aimed at, because the blocks beside the cells set them,
  and both are taken out of the coils as above.

Coil footprints
~~~~~~~~~~~~~~~

design/coils.py takes each line coil as placed by circuit/ossel_mixer.spice and sizes a two-turn
square spiral on TopMetal2 (turns 2 um apart) by the current-sheet expression for a square spiral
(Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral inductances",
1999), L = mu0 n^2 d_avg c1 / 2 [ln(c2 / rho) + c3 rho + c4 rho^2] with c1 to c4 = 1.27, 2.07,
0.18, 0.13. Its Q comes from the trace's resistance with the current in one skin depth on each face
(TopMetal2 3.0 um thick, 0.011 ohm/sq, the kit's typical interconnect figures). Each trace is as
wide as the pin pitch lets it be, so that the coil's two terminals reach its two pins without leads
of their own. The cell pitch, 71.5, 96 and 79 um, follows from the widest of each gate and drain
pair (``python3 design/coils.py``, tests/test_coils.py):

=====  ==========================  =============  =========  ========  ==================
Coil   L outside the core (nH)     Pin pitch, um  Trace, um  Side, um  Q at 6, 18, 30 GHz
=====  ==========================  =============  =========  ========  ==================
Lg12   0.2008                      63.5           9.5        62.5      11.3, 24.1, 33.0
Lg23   0.2209                      80.0           14.0       80.0      15.1, 32.3, 44.2
Lg34   0.2008                      71.0           12.0       70.5      13.1, 28.1, 38.5
Ld12   0.2231                      63.5           9.0        63.5      11.2, 24.1, 32.9
Ld23   0.3739                      80.0           8.5        79.5      12.9, 27.5, 37.7
Ld34   0.2231                      71.0           11.0       70.5      12.9, 27.6, 37.8
=====  ==========================  =============  =========  ========  ==================

The estimate leaves out the coil's capacitance and its coupling to its neighbours and to the leads.
The shunt coils (HPI, HPT, 1.83 nH) and the IF coils are larger than the core's height and sit
below it, each beside a VSS pin.

The lead file
~~~~~~~~~~~~~

The core's script writes each lead's straight segments (metal, length, width) to a list, and
layout/leads.py turns it into build/layout/ossel_leads.spice during ``make layout``: one inductor a
lead, the sum of its segments' partial self-inductance as straight bars (Grover),
L = 0.2 l [ln(2 l / (w + t)) + 0.5 + (w + t) / (3 l)] nH with l, w and t in mm (TopMetal1 2.0 um
thick, TopMetal2 3.0 um). It leaves out the return path, which the VSS strips keep short, the
coupling between leads, and the bends. ossel_mixer includes the file and places every lead between
the core's pin and its coil or port, so every bench, the model, trim and trimmed benches included,
sees them. A missing lead file stops signoff itself (the include fails), and one older than the
core's GDS stops every bench (ossel/leads.py, called by the command benches before they simulate
and by each deck bench's post, tests/test_leads.py). The leads of the drawn core:

====  ==========================  =========  ==========================  =====
Lead  Wire                        Metal      Segments, length x width    L
                                             (um)                        (pH)
====  ==========================  =========  ==========================  =====
g1    G1 pin to cell 1            TopMetal1  41.2 x 4                    26.1
g2a   G2 pin a to cell 2 (Lg12)   TopMetal1  8 x 3 + 33.7 x 4            23.1
g2b   G2 pin b to cell 2 (Lg23)   TopMetal1  8 x 3 + 33.7 x 4            23.1
g3a   G3 pin a to cell 3 (Lg23)   TopMetal1  8 x 3 + 33.7 x 4            23.1
g3b   G3 pin b to cell 3 (Lg34)   TopMetal1  8 x 3 + 33.7 x 4            23.1
g4    G4 pin to cell 4            TopMetal1  41.2 x 4                    26.1
d1    D1 pin to cell 1            TopMetal2  23 x 2                      12.8
d2a   D2 pin a to cell 2 (Ld12)   TopMetal2  8 x 4 + 20 x 4              12.0
d2b   D2 pin b to cell 2 (Ld23)   TopMetal2  8 x 4 + 20 x 4              12.0
d3a   D3 pin a to cell 3 (Ld23)   TopMetal2  8 x 4 + 20 x 4              12.0
d3b   D3 pin b to cell 3 (Ld34)   TopMetal2  8 x 4 + 20 x 4              12.0
d4    D4 pin to cell 4 (Ld34)     TopMetal2  23 x 2                      12.8
d4i   D4 pin of Lif1 to cell 4    TopMetal2  23 x 2 + 4 x 2              13.9
rf    RF pin to Cdcb              TopMetal1  0.8 x 2                     0.2
lo    LO pin to HPin              TopMetal1  10.15 x 3 + 5 x 2           5.9
if    IF pin to Cifo              TopMetal1  4.2 x 2 + 16.6 x 3          9.6
hpi   HPI pin to HPin             TopMetal1  2.2 x 2                     0.5
hpt   HPT pin to HPterm           TopMetal1  2.2 x 2                     0.5
ifm   IFM pin to Cif              TopMetal1  2 x 3                       0.4
ifo   IFO pin to Cifo             TopMetal1  3 x 3                       0.7
====  ==========================  =========  ==========================  =====

Not modelled
~~~~~~~~~~~~

The extraction is flat, so a wire inside the core cannot take an inductor. These carry RF or LO and
are drawn short instead: Rterm's GT head to Cbyp's top plates (a TopMetal1 column 8 um wide beside
Rterm, Cbyp against it), Rlt's head to HPterm's outer top plate (a 3 um TopMetal1 stub), the G1 and
G4 joins from Cdcb and the termination to the cells (about 10 um), the HPin and HPterm joins 2.7 um
below cells 1 and 4, the inner cells' bars along their gates and drains (counted in the leads), and
every return to a VSS pin through the strips. Their resistance and capacitance are extracted.

The fault gate_leads_long
~~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault gate_leads_long (tests/faults/gate_leads_long.patch) draws the gate line 80 um
higher, so that the cells sit 114 to 121 um below their gate pins (gate leads of 0.097 to
0.102 nH, with Cdcb and the termination joined 90 um above cells 1 and 4), and is aimed at
rf_return_loss. The row does not catch it. In the clean-clone CI run of 3216c20 the faulted core's
worst RF reflection is -7.83, -7.29 and -8.34 dB at tt, slow and fast (30 GHz), within the -7 dB
limit. Each lead is in series with its coil, so a lead 80 um longer only makes the gate coils 60 %
larger, which lowers the line's cut-off without unmatching it below 27 GHz. The joins that the
fault stretches to 90 um, from Cdcb and the termination down to cells 1 and 4, are wires inside the
core, which the lead file cannot carry. The G1 join is in series with Cdcb alone, so its inductance
could stand in the RF entry's lead, on the port side of Cdcb. A copy of the faulted core that
counted it there (99 um of TopMetal1, 75 pH in the RF lead; ``signoff sim signoff/ossel_mixer.toml
match --corner slow,tt,fast`` on that copy, 2026-12-23) read a worst RF reflection of -9.85 dB at
slow, better than without it, so that route catches nothing either. The core keeps the join as not
modelled (about 7 pH as drawn), and the fault stays in signoff/pending as a miss.

Cell wiring resistance
----------------------

The cell configurations extract wire resistance (``parasitics = "rc"``). A node's resistance is
read from the extracted netlist (``signoff extract``) with the terminals of all the node's fingers
tied together, to the cell's own pin, and for the sources to both VSS edge straps tied together.

Each diffusion stripe carries three contacts at one end (drains at the bottom, sources at the top,
so that no drain stripe faces a source stripe), and each gate head three. The drain stripes run
down past the poly ends as Metal1 teeth into a Metal1 and Metal2 bar 0.72 um tall below the device,
with two rows of via1 along it, and from the bar's middle one stack rises: a Metal2 to Metal5 block
2.1 um tall with TopMetal1 and TopMetal2 over it, 4.5 and 4.0 um wide on the end cell and the whole
bar (19.64 um) on the inner cell. The source bar is Metal2 and Metal3, the source Metal1 is widened
over the gates for two columns of via1, and it runs on from the last sources over the dummies into
the straps. The gate strap is 2.15 um tall, for two rows of TopVia1; its Metal1 covers the gate
contacts, and its Metal2 and up start 0.25 um above the source bar, since both are wider than
0.39 um and run side by side (0.24 um, M2.e and M3.e). Each VSS edge strap is a Metal1
to Metal4 column 2 um wide over the full height. The layout is read back from GDS before
extraction, where via cuts 0.22 um apart become one via region with one node, so every via array is
drawn as columns of cuts that stand further apart. The extraction then sees the vias spread along
the bar instead of one lumped via in its middle. The end cell is 14.12 by 13.3 um and the inner
cell 26.36 by 20.8 um.

The cap bench reads the drain through its wire resistance while the channel conducts (the gate at
vb, the drain at 0 V), so its reading rises about 0.5 fF for each ohm removed. On the end cell's
netlist extracted with capacitance only, a resistor at the D pin gives 32.44 fF at 0 ohm and
26.72 fF at 12.4 ohm (slow). A second via stack from Metal2 to TopMetal2 costs about 0.5 fF at slow,
most of it the fringe of its 2 by 2 um TopMetal pads, and a micron of drain bar about 0.2 fF, most
of it the bar's side facing the source bar 0.43 um away. The end cell's drain contacts alone take
0.71 ohm, so its drain cannot reach the 0.8 ohm aimed at within its 31.5 fF row, and the drawn
stack is the widest that fits (doc/failures.rst, End drain resistance over its row).

The aims are 0.8 ohm on the drain, 1.2 ohm on the gate and 0.4 ohm on the sources. The sources are
held by their contacts and via1: 7.9 ohm a source stripe (three contacts, four via1), over nine
stripes 0.88 ohm at the end cell and over 21 stripes 0.38 ohm at the inner cell, before any bar.
Each cell's own figures, from ``signoff run`` of both cell configurations on commit d0ebb28
(SIGNOFF PASS), in ohm:

=====  =====  ====  =======
Cell   Drain  Gate  Sources
=====  =====  ====  =======
end    2.45   0.89  0.86
inner  0.73   0.38  0.46
=====  =====  ====  =======

Wire resistance of the core
---------------------------

Every configuration extracts wire resistance as well as capacitance (``parasitics = "rc"``). Every
sign-off simulation solves with KLU (``[spice] options``) except .noise and the bias deck, which
set Sparse (doc/failures.rst). The flat extraction splits every multi-finger device into its
fingers, so the core's netlist holds 237 devices, 184 of them MOS fingers.

*The return.* Metal1 to Metal4 strips, with via arrays between the layers, join the cells' VSS
edge straps. Each strip is at most 20 um tall, so that no metal is wider than 30 um both ways
(which would need slits), and the strips of one area are bridged every 12.5 um. They fill each gap
between cells from the bottom edge to the gate line, run under the inner cells below their drain
bars (so that the end cells' return passes them), fill the space left of cell 1 above and beside
the HPin section out to the left edge, and run right of cell 4 over the HPterm section to Rlt,
Cbyp's substrate ties (Metal1 and Metal2 alone there, under the bias line) and the IF filter.
Metal1 and Metal2 along the bottom edge under the IF filter join the bias generator's return. The
strips stay out from under every gate lead, drain bar and end-drain lead, and 2 um clear of Cdcb's
and the high-pass capacitors' joins. VSS pins lie on the bottom edge between cells 2 and 3, beside
LO and HPI, between cells 3 and 4, at Rlt, beside the IF filter and at the bias generator, and on
the left edge below RF. Magic's resistance extraction makes one label of a net its port, the last
drawn, so the VSS pin between cells 2 and 3 and the second pin of each inner node are drawn last.
Every figure then sees the other VSS pins as points of the strips, which overstates the paths to
them.

*Resistance rows.* The resistance bench (bench/resistance.py, ossel/wires.py) reads the extracted
core and solves its resistor network: each drain and gate node from all its fingers' terminals,
tied, to its pin, each cell's sources to the VSS port with the other cells' sources left open, and
the resistance that the cells' return shares with Cbyp's bottom plates (the voltage on the plates
for a unit current from all the cells' sources to the port). The netlist is the same at every
corner. Its figures are rows of the specification (doc/datasheet.rst, Specification).

*What the end drains cost.* Scaling the resistors of chosen nets in the extracted netlist of mix18
at tt, by hand on the core before its leads were redrawn (2026-12-23, not run again on the present
core), lowered the 18 GHz loss by 0.021 dB with the D1 and D4 resistors at 0.39 (about 1 ohm on each
end drain), by 0.15 dB with every VSS resistor at 1/1000 and by 0.38 dB with every drain, gate and
VSS resistor at 1/1000. So the end drains cost 0.02 dB against their row.

``make rc-compare`` runs mix18 and match at tt on the core extracted for capacitance only
(design/capacitance.toml) and with wire resistance (the sign-off), and times each ``signoff sim``
command. It has not been run on the present core.

Crossings
---------

``make crossings`` runs the mixer's and the bias generator's benches once at the crossings that the
specification's ranges allow, outside CI, through design/crossings.toml (the sign-off configuration
with four more corners, no mismatch samples). The figures below come from the extracted core with
its leads and wire resistance (2026-12-23). The bias and start-up figures at the crossings are in
doc/bias.rst (Figures). Every row holds at all four crossings.

==================================  ========  =========  ========  =========  ===============
Crossing                            Worst CL  Flatness   Worst     Least      Peak pair at
                                    (dB)      (dB)       S11 (dB)  isolation  7 dBm (V)
                                                                   (dB)
==================================  ========  =========  ========  =========  ===============
ss, 1.08 V, 85 C, passives wcs      9.30      1.12       -9.82     19.9       1.10
ff, 1.08 V, 85 C, passives bcs      9.52      0.83       -10.93    20.1       0.98
ss, 1.08 V, -20 C, passives bcs     8.91      1.00       -10.52    20.9       1.17
ff, 1.32 V, 85 C, passives wcs      9.50      1.16       -9.61     20.0       0.99
==================================  ========  =========  ========  =========  ===============

Loss against code
-----------------

``make code-sweep`` runs the mix18 bench at every code at tt, slow and fast (``signoff sim
signoff/ossel_mixer.toml mix18 --corner tt,slow,fast --samples 0 --at code=0,...,15``), RF 18 GHz
with the LO on. The target ends in an error when codes at the top of the range miss the 12 dB row,
which the sweep is there to show. It has not been run on the present core. There the model bench
gives the loss against code in every sign-off run, and the datasheet (doc/datasheet.rst, Trim)
plots it at every code's voltage with each corner's trimmed code.

Planted faults
--------------

Each planted fault is a patch in tests/faults/ that signoff applies to a copy and builds with
``make layout``. The outcome is that of the clean-clone CI run of 3216c20.

===================  ======================================  ==============  ==========
Fault                What the patch draws                    Aimed at        Outcome
===================  ======================================  ==============  ==========
no_startup_injector  no injector xmst, schematic and layout  bias_startup    caught
ladder_top_short     top ladder segment shorted, both views  trim            caught
drain_stack_narrow   inner cells' drain stack at 0.8 um      drain2_path     caught
gate_leads_long      gate line 80 um higher                  rf_return_loss  not caught
trim_pins_swapped    TRIM3 and TRIM2 pads swapped            core LVS        caught
===================  ======================================  ==============  ==========

Without the injector the loop starts only from the devices' leakage (doc/bias.rst). With the top
segment shorted the code voltages of 1000 to 1111 repeat those of 0000 to 0111, and none of the
16 trim runs gives a value. trim_pins_swapped belongs to signoff/ossel_core.toml. gate_leads_long
is described above (RF leads) and stays in signoff/pending as a miss.

Simulation tolerances
---------------------

The sign-off configuration sets ``method=gear reltol=1e-4`` for every simulation. Two settings are
loosened deck by deck, each only where every figure of the deck that a row holds stays within
0.05 dB of the tight setting (reltol 1e-4, a largest step of 1 ps) at slow, at that row's worst
frequency:

- reltol 3e-4, in the decks that include bench/rf_options.inc: mix18, match and pump, and the point
  transients of the model and trim benches. The bias, start-up, stress, noise and conversion decks
  keep 1e-4. The conversion deck's IF leakage figures, printed and held by no row, moved by up to
  18 dB at 3e-4.
- A largest step of a sixtieth of the LO period, in 0.5 ps steps from 1 to 2 ps
  (bench/mixer_runs.py, max_step, and the same in the decks, tests/test_max_step.py), in the match
  and stress decks and the point transients: 2 ps at LO 5 and 8 GHz, 1.5 ps at LO 11 GHz and 1 ps
  from LO 14 GHz up. From LO 14 GHz up the truncation error already sets the step near 1 ps, where
  a coarser step moved mix18's loss by up to 0.15 dB and ran no faster (mix18's deck by hand at tt
  on the present core). The pump and conversion decks keep 1 ps (doc/failures.rst, A coarser step
  moved the LO match across its row).

``make tolerances`` (``signoff sim design/tolerances.toml tolerances --corner slow --samples 0``)
runs the match, pump and stress decks at every frequency they list, and point transients at codes
0000, 1000 and 1111 at 6, 12 and 18 GHz and at +3 dBm, both at the tight setting and as the
sign-off runs them. The figures below come from its run on the tree of commit 58bf54b (2026-12-24,
the present core with its leads and wire resistance), at the worst frequency at slow:

========================  ==================  =========================  =====================  =====================
Deck                      Sign-off setting    Figure                     Tight                  Sign-off
========================  ==================  =========================  =====================  =====================
match                     3e-4, step scaled   s11_db (6 GHz)             -9.4125                -9.4130
match                     3e-4, step scaled   iso_lo_rf_db (LO 23 GHz)   20.631                 20.619
pump                      3e-4, 1 ps          lo_match_db (5 GHz)        -7.0233                -7.0232
stress                    1e-4, step scaled   peak_v (V)                 1.16205                1.16205
point transients, 6 GHz   3e-4, 2 ps          loss at 0000, 1000, 1111   10.732, 7.423, 14.211  10.733, 7.428, 14.215
point transients, 12 GHz  3e-4, 1.5 ps        loss at 0000, 1000, 1111   10.758, 8.728, 13.702  10.765, 8.734, 13.705
point transients, 18 GHz  3e-4, 1 ps          loss at 0000, 1000, 1111   10.548, 8.266, 12.479  10.532, 8.267, 12.481
point transients, 18 GHz  3e-4, 1 ps          loss at +3 dBm, code 1000  11.950                 11.948
========================  ==================  =========================  =====================  =====================

Every figure that a row holds stays within 0.016 dB of the tight setting (the point transient at
code 0000, 18 GHz, where only reltol differs). Away from the worst frequencies the match figures
move by up to 0.19 dB (isolation at LO 29 GHz), from reltol alone, in figures that lie 3 dB or
more inside their limits at every corner. Every planted fault reruns its row at these settings in each sign-off run. The point
transients end at 6 ns from 18 GHz up and at 7 ns below it, and mix18 and conversion at 7 ns
(doc/model_note.rst).

CPU time
--------

ngspice spends most of an RF transient evaluating the devices, and the flat extraction puts every
finger in as a device, so the cost follows the finger count (doc/failures.rst, Bias generator
fingers that set the CPU time). The rest goes mostly to factoring, which the VSS network sets. The
extraction keeps every device terminal on VSS as a node and joins them through what is left of the
strips, so each cell's source terminals end up linked to each other and to the strip nodes beside
the cell, a block that the factoring nearly fills. The strips stop 0.6 um short of each cell's edge
straps and join them by bridges without vias, and their via columns stand every 12 um, which leaves
2,364 VSS resistors on 187 nodes (5,556 resistors in the core). A 7 ns transient of mix18's deck at
18 GHz and tt took about 35 s of CPU by hand and alone on 2026-12-24, and callgrind counts 12.3 million
instructions a Newton iteration against 13.6 million with the strips as first drawn (3,477 VSS
resistors). On the core as first drawn, merging every VSS piece into one node by hand took the
transient from 40.0 s to 29.5 s, while lumping only the strips that the core draws cut the factoring
by a quarter: the rest of the dense block lies in the cells' own source straps.

A run's CPU time depends on what runs beside it and on the host. Copies of the model bench's 6 ns
point transient at 18 GHz and tt (from the CI run of 3216c20 below) took 28.0 to 28.9 s two at a
time, 26.3 to 28.9 s four at a time and 29.6 to 33.1 s eight at a time, and later the same day, with
nothing else of the project running, 40.0 s alone, 44.3 to 45.0 s two at a time and 37.3 to 43.6 s
eight at a time.

Besides the tolerances above, mix18 and conversion run 7 ns and the point transients 6 ns from
18 GHz up, the time the IF network takes to settle at the ends of the fitted bias axis. The runs at
each corner's trimmed code belong to the model bench, which trims on its own 18 GHz fit and runs
each frequency once. The trim bench fits each sample on three transients (doc/model_note.rst, Lean
fits). The noise bench runs its transient with KLU and its frozen points with Sparse
(doc/failures.rst, The noise deck's transient under Sparse). A command bench starts an ngspice
process whenever fewer are running on the machine than it has cores, and sets ``minutes`` for a
two-core machine.

.ci/run prints the cores, the wall time, the CPU time of each configuration (its whole process
tree) and each bench's share. A command bench prints its own CPU time with its children's, and a
deck bench's runs are single ngspice threads, timed from their deck to their log. The clean-clone
CI run of 3216c20 (2026-12-24, 8 cores, nothing else running), in CPU-minutes:

========================================================================  ====  ===========
Configuration or bench                                                    Runs  CPU-minutes
========================================================================  ====  ===========
whole CI run (tests, layout, model, every configuration)                        178.4
ossel_mixer, in all                                                             172.4
model                                                                     3     84.5
trim                                                                      16    29.8
conversion                                                                3     13.4
match                                                                     3     9.5
faults/gate_leads_long (match at three corners)                           3     8.1
mix18                                                                     11    7.5
stress                                                                    3     6.4
pump                                                                      3     4.4
noise                                                                     3     4.1
startup and the fault no_startup_injector                                 6     4.1
ossel_core, in all (DRC, LVS, extraction, mix18 at three corners, fault)        3.0
========================================================================  ====  ===========

The run took 1731 s of wall time and 178.4 CPU-minutes, over the aim of 150. Three more clean-clone
runs of the same benches, every row figure within 0.005 dB of the first, took 1535 s and
154.5 CPU-minutes (a8076fc, its model bench 67.1 of them against 84.5 for the same runs), 1750 s
and 180.5 CPU-minutes (d537838) and 1506 s and 147.0 CPU-minutes (08fc2b5), so the host moves the
total by about 20 % between runs. A fifth, of 83bbd64 (the cells' gate strap redrawn, six fewer
resistors in the core), took 3682 s and 374.0 CPU-minutes (model 170.9, trim 67.9, conversion 30.4)
on a host running about 2.3 times slower: the 7 ns mix18 transient above took 83.6 s of CPU alone
on that commit's netlist and 78.9 s on 55dc240's in the same hour (90.8 and 102.0 s two at a time).
The aim is met in one run of five. The model
bench takes the most: at each corner 25 transients for the fit, six for the compression sweep, four
checks and nine at the trimmed code, none of which repeats another run's figure. On a 2-core machine
a run would take 75 to 90 minutes (147.0 to 180.5 CPU-minutes over two cores, not run), within the
120-minute limit of a CI run, and about 190 minutes at the fifth run's host speed, over it; either is
over the 30-minute aim (signoff/pending, ci_wall_time).
