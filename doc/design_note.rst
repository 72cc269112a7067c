Design note
===========

The sections up to "Codes away from the default" describe the first cut on the schematic, and their
figures come from ``make design-runs`` (design/runs.py) at the typical corner (tt,
27 C, res and cap typical), with the gate bias held by a fixed source in place of ossel_bias so that
the sweep sees the bias it names. Every other block is the committed schematic with its wire loads.

High-pass sections
------------------

HPin and HPterm are each a series cap_cmim, a shunt coil to VSS and a second series cap_cmim. They
must present at least 300 ohm to the drain line at 1 GHz at cap wcs and lose at most 1 dB of LO
from 5 to 29 GHz. ``python3 design/runs.py sections`` sizes them with a Q = 10 shunt coil and
50 ohm on both sides, over the capacitor corners (plus and minus 10 %), and checks the drawn values
(0.547 pF, 1.83 nH, 0.459 pF):

.. list-table::
   :header-rows: 1

   * - Cap corner
     - LO loss, 5 to 29 GHz (dB)
     - Into the section at 1 GHz (ohm)
   * - bcs
     - 0.18 to 1.16
     - 373
   * - typical
     - 0.15 to 1.04
     - 335
   * - wcs
     - 0.13 to 0.95
     - 303

The worst loss is at 5 GHz, and the optimum over the corners is 1.14 dB, so a three-element section
with a Q = 10 coil cannot hold both the 300 ohm and the 1 dB budget at every corner. The miss is
0.16 dB at 5 GHz at cap bcs and stays open; a fourth element or a higher-Q coil would close it.

Cell widths
-----------

The cells are sized by three limits together: their capacitance must fit the line shunts, the 4 dBm
LO must still swing the drains, and their gate-to-drain coupling sets the LO-to-RF isolation. The
sweep below changes the finger count of the end cells (M1, M4) and the inner cells (M2, M3) at 2 um
a finger, with the padding recomputed so that each node keeps the same total (90 % of its shunt).
RF is 18 GHz at -33 dBm, LO 17 GHz at 4 dBm.

.. list-table::
   :header-rows: 1

   * - End fingers
     - Inner fingers
     - Bias (V)
     - CL (dB)
     - S11 (dB)
     - Isolation (dB)
   * - 8
     - 20
     - 0.62
     - 10.41
     - -19.8
     - 33.5
   * - 8
     - 40
     - 0.62
     - 8.98
     - -21.0
     - 27.3
   * - 12
     - 30
     - 0.62
     - 9.08
     - -20.2
     - 29.5
   * - 12
     - 50
     - 0.62
     - 8.44
     - -21.5
     - 25.7
   * - 16
     - 30
     - 0.62
     - 8.73
     - -20.2
     - 28.2
   * - 16
     - 40
     - 0.55
     - 8.80
     - -19.9
     - 27.2
   * - **16**
     - **40**
     - **0.62**
     - **8.39**
     - **-20.6**
     - **26.6**
   * - 16
     - 40
     - 0.70
     - 9.91
     - -20.9
     - 26.2
   * - 16
     - 50
     - 0.62
     - 8.24
     - -21.5
     - 25.3

The chosen cells are 16 fingers (32 um) at the ends and 40 fingers (80 um) inside, 224 um in all.
Going to 50 inner fingers gains 0.15 dB and costs 1.3 dB of isolation, and the end drain of 32 um
takes 28 fF of the 35 fF end shunt (30.5 fF with its extracted wiring). The whole table has 36 cases and is printed by the run.

The best bias at 18 GHz with the LO on was found by hand runs of the same netlist over 0.45 to
0.80 V: about 0.62 V at tt, 0.69 V at ss and -20 C, 0.64 V at ss and 85 C, and 0.52 V at ff and 85 C
(res and cap at the corner's own setting). The spread follows the cells' threshold, which is what
the replica in ossel_bias tracks.

Line loss (R8)
--------------

An AC run of the whole mixer with the LO off drives one port at a time with an incident wave of
1 V and prints the voltage at each cell node. With the gate bias at 0 V the cells are off and the
figures show the lines and coils alone.

.. list-table::
   :header-rows: 1

   * - GHz
     - g1
     - g2
     - g3
     - g4
     - d1
     - d2
     - d3
     - d4
   * - 6
     - -1.29
     - -1.04
     - -0.81
     - -0.69
     - 0.41
     - 0.68
     - 0.81
     - 0.67
   * - 12
     - -1.47
     - -1.81
     - -1.45
     - -1.03
     - -1.68
     - -1.54
     - -0.33
     - 0.18
   * - 18
     - -0.02
     - -1.40
     - -2.26
     - -1.53
     - 0.69
     - -0.25
     - -0.97
     - -0.46
   * - 24
     - -0.20
     - -0.43
     - -3.06
     - -2.61
     - 0.88
     - 1.00
     - -1.51
     - -1.61
   * - 30
     - -1.24
     - 0.06
     - -2.78
     - -3.74
     - -0.15
     - 1.78
     - -1.73
     - -2.83

At 30 GHz the last gate sees 3.7 dB less than the incident wave and the last drain 2.8 dB less,
which is the coil loss and ripple that the budget of R8 expects. With the gate bias at 0.62 V and
the LO off the channels conduct at zero drain voltage and the drain line loses 10 to 20 dB to d4;
the run prints that case too. Under the LO the pump bench gives the real drain swings (below).

Coil model (R10)
----------------

At RF 30 GHz and LO 29 GHz the committed coil model (parallel resistance for Q = 10 at the
frequency the coil carries, series resistance for Q = 10 at 1 GHz) gives a conversion loss of
8.26 dB, S11 of -14.2 dB and isolation of 23.7 dB. A plain series resistance for Q = 10 at the
carried frequency gives 8.67 dB, -14.9 dB and 23.3 dB. The 0.4 dB difference is the LO-frequency
resistance that the plain model puts in the IF path.

LO drive (R2, R9)
-----------------

``signoff sim signoff/ossel_mixer.toml pump --corner tt`` with the LO alone at 4 dBm gives the drain
swings below (peak volts; the pump bench of the clean-clone CI run of commit 1768e8f, extracted
core).

.. list-table::
   :header-rows: 1

   * - LO (GHz)
     - d1
     - d2
     - d3
     - d4
     - LO match (dB)
   * - 5
     - 0.26
     - 0.22
     - 0.20
     - 0.19
     - -7.2
   * - 17
     - 0.43
     - 0.30
     - 0.16
     - 0.16
     - -10.8
   * - 29
     - 0.45
     - 0.32
     - 0.11
     - 0.07
     - -14.7

The first two cells take most of the LO above 17 GHz (0.72 and 0.64 mW of the 2.5 mW at 17 GHz),
so the last two convert less. The conversion loss still meets its rows, but this is where the next
iteration gains most: a tapered bias or smaller inner cells at the line's far end.

Crossings
---------

``make crossings`` runs the mixer's and the bias generator's benches once at the crossings that the
specification's ranges allow, outside CI, through design/crossings.toml (the sign-off
configuration with four more corners, no mismatch samples). The figures below come from the
extracted core with its leads and wire resistance (run on 2026-12-23 on the present core; the bias
and start-up benches run again after the bias deck moved to Sparse, doc/failures.rst). Every row
holds at all four.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Worst CL (dB)
     - Flatness (dB)
     - Worst S11 (dB)
     - Least isolation (dB)
     - Peak pair at 7 dBm (V)
     - Steps (mV)
     - Start-up (us)
   * - ss, 1.08 V, 85 C, passives wcs
     - 9.30
     - 1.12
     - -9.82
     - 19.9
     - 1.10
     - 19.5 to 21.8
     - 4.14
   * - ff, 1.08 V, 85 C, passives bcs
     - 9.52
     - 0.83
     - -10.93
     - 20.1
     - 0.98
     - 19.3 to 21.8
     - 2.80
   * - ss, 1.08 V, -20 C, passives bcs
     - 8.91
     - 1.00
     - -10.52
     - 20.9
     - 1.17
     - 18.2 to 20.7
     - 2.79
   * - ff, 1.32 V, 85 C, passives wcs
     - 9.50
     - 1.16
     - -9.61
     - 20.0
     - 0.99
     - 20.9 to 23.1
     - 4.06

The least PMOS drain-source margin of the bias generator at code 1111 is 127 mV at slow (``make
schematic-runs``, schematic: 294, 127 and 461 mV at tt, slow and fast; doc/bias.rst).

Loss against code (R3)
----------------------

``make code-sweep`` runs the mix18 bench at every code at tt, slow and fast (``signoff sim
signoff/ossel_mixer.toml mix18 --corner tt,slow,fast --samples 0 --at code=0,...,15``), RF 18 GHz
with the LO on, on the extracted core with the present bias generator (run on 2026-12-23; the make
target ends in an error because code 1111 at every corner and 1110 at fast miss the 12 dB row,
which the sweep is meant to show). Conversion loss in dB:

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - slow
     - fast
   * - 0000
     - 10.88
     - 10.36
     - 11.29
   * - 0001
     - 10.36
     - 9.82
     - 10.79
   * - 0010
     - 9.87
     - 9.32
     - 10.32
   * - 0011
     - 9.43
     - 8.88
     - 9.90
   * - 0100
     - 9.06
     - 8.52
     - 9.55
   * - 0101
     - 8.76
     - 8.23
     - 9.27
   * - 0110
     - 8.53
     - 8.02
     - 9.06
   * - 0111
     - 8.40
     - 7.92
     - 8.95
   * - 1000
     - 8.39
     - 7.94
     - 8.95
   * - 1001
     - 8.52
     - 8.09
     - 9.09
   * - 1010
     - 8.80
     - 8.40
     - 9.38
   * - 1011
     - 9.25
     - 8.88
     - 9.84
   * - 1100
     - 9.87
     - 9.51
     - 10.47
   * - 1101
     - 10.65
     - 10.28
     - 11.24
   * - 1110
     - 11.53
     - 11.15
     - 12.13
   * - 1111
     - 12.49
     - 12.06
     - 13.09

The lowest loss falls at 1000 at tt (8.39 dB) and at 0111 at slow (7.92 dB) and fast (8.95 dB), so
the default code costs 0.02 dB at slow and less elsewhere, and the range keeps seven codes or more
on each side. The minimum is shallow: one code either side of the best costs 0.01 to 0.13 dB.

Codes away from the default
---------------------------

Parts ship at the code that trim picks, not at 1000. Until the trim procedure exists, the
conversion and match benches were run five codes either side of the default with
``signoff sim signoff/ossel_mixer.toml conversion --corner tt,slow,fast --samples 0 --at code=3``
(and ``match``, and ``code=13``); the code 1000 line is from ``signoff run``. The worst figure over
the three corners:

.. list-table::
   :header-rows: 1

   * - Code
     - Worst CL (dB)
     - Flatness (dB)
     - Worst S11 (dB)
     - Least isolation (dB)
   * - 0011
     - 10.66 (6 GHz, fast)
     - 1.08
     - -9.59
     - 19.5
   * - 1000
     - 9.10 (12 GHz, fast)
     - 1.23
     - -8.82
     - 20.5
   * - 1101
     - 13.78 (6 GHz, slow)
     - 1.58
     - -8.59
     - 21.7

Flatness, return loss and isolation hold at both ends. Code 1101 misses the loss limit at slow,
where it puts the gate bias 0.11 V above the best bias; trim picks the lowest loss at 18 GHz and so
would not choose it there. The rows at the trimmed code itself stay open until trim is built.


Extracted core
--------------

Every block is drawn, and every locked row runs on the flat extraction of the core
(``signoff run signoff/ossel_mixer.toml``, README). Every configuration extracts wire resistance as
well as capacitance (``parasitics = "rc"``, below), and the extraction splits every multi-finger
device into its fingers, so the core's netlist holds 237 devices, 184 of them MOS fingers (525 and
472 with the first bias generator, whose 352 fingers are now 64), and 6,647 resistors, 3,477 of
them on VSS (the clean-clone CI run named in the README). The section on CPU time below gives what
a transient and the whole run cost.

*Sizes changed by extraction.* The end cell's gate padding is 4.65 um square (about 32 fF, was
78 fF in the first cut), because Cdcb's bottom plates load G1 with 28.8 fF and a 3.9 um pad at G4
matches them, and the low-resistance wiring of the cells takes the rest (cell wiring resistance,
below). The end cell has no drain padding: its device and wiring reach 31.3 fF of its 31.5 fF row
at slow. The inner cell's paddings are 5.45 um (gate) and 5.15 by 5.2 um (drain). The inner
high-pass capacitors are 17.35 um (0.454 pF), because 2.2 fF of extracted D1-to-HPI coupling took
the impedance into the section to 298.7 ohm at slow with 17.5 um. Rterm is 0.63 um long and Rlt 0.61 um, since the
resistance extraction adds their contacts (doc/failures.rst, termination high once contacts were
extracted).

*Line nodes against their shunts.* ``make nodes`` runs bench/core_nodes.sp on the extracted core.
Each line node is driven by a small signal at 18 GHz with the other line nodes held at their bias,
the gates at 0.62 V and the drains at 0 V, and the far plates of Cdcb and the high-pass capacitors
following their node, so that only their plate loads count. The capacitance includes the devices,
the padding and all the extracted wiring and plates. G4 also carries the termination branch (Rterm
into Cbyp), about 4.6 fF at 18 GHz. With wire resistance extracted the followers drive those
plates through the wires, so G1, D1 and D4 read wrongly there (105, 32 and 42 fF at tt), and the
table gives the core extracted for capacitance only (``signoff sim design/nodes_capacitance.toml
core_nodes``) beside the sign-off's extraction for the nodes without a series capacitor
(``signoff sim design/nodes.toml core_nodes``), run on 2026-12-23 on the present core (the
capacitance-only column after the termination section moved beside cell 4, the last change that
touches a line node). In fF:

.. list-table::
   :header-rows: 1

   * - Node
     - Shunt
     - tt
     - slow
     - fast
     - With wire resistance, tt, slow, fast
   * - G1
     - 138
     - 129.3
     - 131.0
     - 127.6
     -
   * - G2, G3
     - 210
     - 192.0
     - 192.5
     - 191.3
     - 191.9, 192.5, 191.2
   * - G4
     - 138
     - 130.7
     - 133.5
     - 128.3
     -
   * - D1
     - 35
     - 35.9
     - 35.6
     - 36.3
     -
   * - D4
     - 35
     - 36.6
     - 36.3
     - 37.0
     -
   * - D2, D3
     - 143
     - 131.6
     - 134.8
     - 128.5
     - 128.8, 133.3, 124.3

Every gate node and the inner drains are within their shunts. G1 and G4 gained 2 to 8 fF of room
when their strap to a far pin went (139.1 to 141.9 fF at G4 on the first core). The end drains
stand 0.6 to 2.0 fF over their 35 fF: the end cell alone takes 31.3 fF at slow (cell wiring
resistance, below), and its lead, the join to the high-pass capacitor and that capacitor's plate
take the rest. Three attempts on the drain leads, each read with ``make nodes``:

1. A bar along each end cell's drain with two 4 um leads (as on the inner cells, the second one
   Lif1's at D4): D1 36.2 to 36.9 fF, D4 39.5 to 40.2 fF.
2. One 2 um lead straight down from each end cell, the HPin and HPterm joins 3 um tall and 2.7 um
   below the cells, Lif1's pin on a branch at the bottom edge: D1 35.6 to 36.3 fF, D4 37.0 to
   37.7 fF.
3. The HPterm section moved from 12 to 7 um beside cell 4, as HPin is beside cell 1: D4 36.3 to
   37.0 fF (the table).

The first core read 35.7 to 36.4 fF at both end drains. The miss stays in signoff/pending
(line_nodes) with its best figure; a narrower end-cell drain stack would take off a few tenths of a
fF at the price of the end drains' resistance rows, which are already open.

*IF filter.* The plan gives the IF filter at most 0.7 dB of loss at 1 GHz with its coils. The drawn
filter loses 0.867 dB at tt and 0.878 dB at slow (``signoff run signoff/ossel_if_filter.toml``).
Three attempts were recorded on the filter's own bench:

1. The first-cut values (Cif 2.7 pF, Cifo 4.05 pF) on the extracted layout: 0.87 dB.
2. A search over Cif and Cifo and over extra capacitors at the filter's pins (a shunt at IFO, a
   shunt at IF, a trap across IFM and IFO): never below 0.870 dB.
3. A search over the coil values that keeps 20 dB of 5 GHz rejection and 10 ohm to VSS: never below
   0.81 dB.

The series resistance of the Q = 10 coils alone costs about 0.37 dB in Lif1 and Lif2 and about
0.4 dB in the Lifdc tank (597 ohm at 1 GHz), so the budget cannot be met with these coils. The row
stays open in signoff/pending with its best figure. The conversion loss, which includes it, holds
with 2.8 dB of margin. A 0.5 pF cap_cmim from IFM to IFO, in parallel with Lif2, would raise the
5 GHz rejection from 17.1 dB at fast to about 36 dB for 0.01 dB more loss (estimated on the
schematic, not built).

*High-pass sections.* With the coil model's series resistance counted, the drawn HPin loses
1.25 dB of LO at 5 GHz at tt and 1.38 dB at fast (``signoff run signoff/ossel_drain_line.toml``),
against the plan's 1 dB. The table at the top of this note used a coil with only the parallel
resistance. The miss stays in signoff/pending.

RF leads
--------

At 6 to 30 GHz a wire is a circuit element, and Magic extracts none of its inductance. The first
drawn core put each cell 109 to 117 um below its gate pins on a 3 um TopMetal1 strap, about 0.1 nH
in series with the 138 to 210 fF gate shunt, and its G3 and G4 pins were 31 um apart, closer than a
coil is wide. The core is now drawn as an RF layout:

- Each cell sits on its line node, its gate pins on the top edge straight above it and its drain
  pins on the bottom edge straight below it. An inner node has two pins, one for each coil, each on
  its own lead from a bar along the cell, so that every lead is in series with a coil and the cell
  is at the node itself. G1 and G4 have one pin each (Cdcb and the RF entry join G1 at cell 1, the
  termination joins G4 at cell 4, each through a TopMetal1 L from its block's pin to the cell's gate
  pin). D1 has one pin, and the HPin capacitors' top plate joins its lead 2.7 um below cell 1; D4
  has Ld34's pin and, 3 um beside it, Lif1's, whose short branch leaves the same lead at the bottom
  edge (Lif1 is a 5 nH IF choke), and the HPterm capacitors join 2.7 um below cell 4.
- The line coils outside the core are the ladder's inductances less the leads in series with them
  (circuit/ossel_mixer.spice gives each value and the leads it takes off), so a core drawn with
  other leads detunes the line. tests/test_coil_leads.py holds every such coil to its ladder value
  less the leads of the core as built (``make test`` draws the layout first), so a redrawn core
  fails the tests until its coils are set again; the sign-off's own benches do not check it, and a
  planted fault, built on a copy, runs no tests. Lifdc is left at 9.5 nH: the IFM lead joins all three IF coils to
  Cif and is in series with none of them alone.
- The gate leads are 34 to 41 um long (the gate line's MIM row is 31 um tall), the drain leads 20 to
  23 um: more than the 20 um aimed at, which the blocks beside the cells set, and taken out of the
  coils as above.

*Coil footprints.* design/coils.py takes each line coil as placed by circuit/ossel_mixer.spice and
sizes a two-turn square spiral on TopMetal2 (turns 2 um apart) by the current-sheet expression for
a square spiral (Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral
inductances", 1999), L = mu0 n^2 d_avg c1 / 2 [ln(c2 / rho) + c3 rho + c4 rho^2] with c1 to c4 =
1.27, 2.07, 0.18, 0.13, and its Q from the trace's resistance with the current in one skin depth on
each face (TopMetal2 3 um thick, 0.011 ohm/sq). Each trace is as wide as the pin pitch lets it be,
so that the coil's two terminals reach its two pins without leads of their own. The cell pitch,
71.5, 96 and 79 um, follows from the widest of each gate and drain pair (``python3 design/coils.py``,
tests/test_coils.py):

.. list-table::
   :header-rows: 1

   * - Coil
     - L outside the core, nH
     - Pin pitch, um
     - Trace, um
     - Side, um
     - Q at 6, 18, 30 GHz
   * - Lg12
     - 0.2008
     - 63.5
     - 9.5
     - 62.5
     - 11.3, 24.1, 33.0
   * - Lg23
     - 0.2209
     - 80.0
     - 14.0
     - 80.0
     - 15.1, 32.3, 44.2
   * - Lg34
     - 0.2008
     - 71.0
     - 12.0
     - 70.5
     - 13.1, 28.1, 38.5
   * - Ld12
     - 0.2231
     - 63.5
     - 9.0
     - 63.5
     - 11.2, 24.1, 32.9
   * - Ld23
     - 0.3739
     - 80.0
     - 8.5
     - 79.5
     - 12.9, 27.5, 37.7
   * - Ld34
     - 0.2231
     - 71.0
     - 11.0
     - 70.5
     - 12.9, 27.6, 37.8

The estimate leaves out the coil's capacitance and its coupling to its neighbours and to the
leads. The shunt coils (HPI, HPT, 1.83 nH) and the IF coils are larger than the core's height and
sit below it, each beside a VSS pin.

*The lead file.* The core's script writes each lead's straight segments (metal, length, width) to a
list, and layout/leads.py turns it into build/layout/ossel_leads.spice during ``make layout``: one
inductor a lead, the sum of its segments' partial self-inductance as straight bars (Grover),
L = 0.2 l [ln(2 l / (w + t)) + 0.5 + (w + t) / (3 l)] nH with l, w and t in mm (TopMetal1 2.0 um
thick, TopMetal2 3.0 um). It leaves out the return path, which the VSS strips keep short, the
coupling between leads, and the bends. ossel_mixer includes the file and places every lead between
the core's pin and its coil or port, so every bench, the model, trim and trimmed benches included,
sees them. A missing lead file stops signoff itself (the include fails); one older than the core's
GDS stops every bench (ossel/leads.py, called by the command benches before they simulate and by
each deck bench's post, tests/test_leads.py). The leads of the drawn core:

.. list-table::
   :header-rows: 1

   * - Lead
     - Wire
     - Metal
     - Segments, length x width, um
     - L, pH
   * - g1
     - G1 pin to cell 1
     - TopMetal1
     - 41.2 x 4
     - 26.1
   * - g2a
     - G2 pin a to cell 2 (Lg12)
     - TopMetal1
     - 8 x 3 + 33.7 x 4
     - 23.1
   * - g2b
     - G2 pin b to cell 2 (Lg23)
     - TopMetal1
     - 8 x 3 + 33.7 x 4
     - 23.1
   * - g3a
     - G3 pin a to cell 3 (Lg23)
     - TopMetal1
     - 8 x 3 + 33.7 x 4
     - 23.1
   * - g3b
     - G3 pin b to cell 3 (Lg34)
     - TopMetal1
     - 8 x 3 + 33.7 x 4
     - 23.1
   * - g4
     - G4 pin to cell 4
     - TopMetal1
     - 41.2 x 4
     - 26.1
   * - d1
     - D1 pin to cell 1
     - TopMetal2
     - 23 x 2
     - 12.8
   * - d2a
     - D2 pin a to cell 2 (Ld12)
     - TopMetal2
     - 8 x 4 + 20 x 4
     - 12.0
   * - d2b
     - D2 pin b to cell 2 (Ld23)
     - TopMetal2
     - 8 x 4 + 20 x 4
     - 12.0
   * - d3a
     - D3 pin a to cell 3 (Ld23)
     - TopMetal2
     - 8 x 4 + 20 x 4
     - 12.0
   * - d3b
     - D3 pin b to cell 3 (Ld34)
     - TopMetal2
     - 8 x 4 + 20 x 4
     - 12.0
   * - d4
     - D4 pin to cell 4 (Ld34)
     - TopMetal2
     - 23 x 2
     - 12.8
   * - d4i
     - D4 pin of Lif1 to cell 4
     - TopMetal2
     - 23 x 2 + 4 x 2
     - 13.9
   * - rf
     - RF pin to Cdcb
     - TopMetal1
     - 0.8 x 2
     - 0.2
   * - lo
     - LO pin to HPin
     - TopMetal1
     - 10.15 x 3 + 5 x 2
     - 5.9
   * - if
     - IF pin to Cifo
     - TopMetal1
     - 4.2 x 2 + 16.6 x 3
     - 9.6
   * - hpi
     - HPI pin to HPin
     - TopMetal1
     - 2.2 x 2
     - 0.5
   * - hpt
     - HPT pin to HPterm
     - TopMetal1
     - 2.2 x 2
     - 0.5
   * - ifm
     - IFM pin to Cif
     - TopMetal1
     - 2 x 3
     - 0.4
   * - ifo
     - IFO pin to Cifo
     - TopMetal1
     - 3 x 3
     - 0.7

*Not modelled.* The extraction is flat, so a wire inside the core cannot take an inductor. These
carry RF or LO and are drawn short instead: Rterm's GT head to Cbyp's top plates (a TopMetal1
column 8 um wide beside Rterm, Cbyp against it), Rlt's head to HPterm's outer top plate (a 3 um
TopMetal1 stub), the G1 and G4 Ls from Cdcb and the termination to the cells (about 10 um), the
HPin and HPterm joins 2.7 um below cells 1 and 4, the inner cells' bars along their gates and
drains (counted in the leads), and every return to a VSS pin through the strips. Their resistance
and capacitance are extracted.

*Leads against the first core.* A copy of the whole mixer on the first core at tt, with series
inductors at each of G1 to G4, gave cl_30g 8.19 dB, flatness 1.00 dB and S11 -10.43 dB with
0.05 nH each, and cl_30g 14.55 dB, flatness 7.60 dB and S11 -1.67 dB (30 GHz) with 0.10 nH each.
The planted fault gate_leads_long (tests/faults/gate_leads_long.patch) draws the gate line 80 um
higher, so that the cells sit 114 to 121 um below their gate pins again (gate leads of 0.097 to
0.102 nH, with Cdcb and the termination joined 90 um above cells 1 and 4), and is meant to fail
rf_return_loss. It does not: in the clean-clone CI runs of df88217 and 57c133c the faulted core's worst RF
reflection is -7.83, -7.28 and -8.34 dB at tt, slow and fast (30 GHz), against -10.09, -9.41 and
-10.77 dB on the core as drawn. Each lead is in series with its coil, so a lead 80 um
longer only makes the gate coils 60 % larger, which lowers the line's cut-off without unmatching it
below 27 GHz; on the first core the same strap stood between the node and its shunt. The joins
that the fault stretches to 90 um, from Cdcb and the termination down to cells 1 and 4, are wires
inside the core, which the lead file cannot carry. The G1 join is in series with Cdcb alone, so
its inductance could stand in the RF entry's lead, on the port side of Cdcb: a copy of the faulted
core that counted it there (99 um of TopMetal1, 75 pH in the RF lead; 2026-12-23, ``signoff sim
signoff/ossel_mixer.toml match --corner slow,tt,fast`` on that copy) read a worst RF reflection of
-9.85 dB at slow, better than without it, so that route catches nothing either, and the core keeps
the join as not modelled (about 7 pH as drawn). The fault stays listed, as a miss, in
signoff/pending.

Simulation tolerances
---------------------

The sign-off configuration sets ``method=gear reltol=1e-4`` for every simulation. An RF transient
deck that includes bench/rf_options.inc runs at reltol 3e-4 instead, which saves about 15 % of a
transient's CPU time (77.7 s against 66.3 s for a 10 ns transient of the whole mixer at tt on the
first core, run by hand): fewer Newton iterations and no rejected time points. reltol 1e-3 saved
little more (65.1 s). A deck takes a looser setting only where every figure of it that a row holds
stays within 0.05 dB of the tight setting at slow, at that row's worst frequency. The bias,
start-up, stress and noise decks keep reltol 1e-4, and so does the conversion deck, whose IF
leakage figures, 31 to 50 dB below the IF port and printed, not held by a row, moved by up to 18 dB
at reltol 3e-4 (the earlier study, on this core before the step below).

*Largest step.* At 1 ps of ``tmax`` a 7 ns transient takes about 7,000 time points at every
frequency, and the step is held there by ``tmax``: at LO 17 GHz the truncation error allows about
1.6 ps, and at 2 ps 1,136 of 5,521 points were rejected. The match and stress decks and the point
transients of the model and trim benches now take a largest step of a sixtieth of the LO period,
down to 0.5 ps steps, from 1 to 2 ps (bench/mixer_runs.py, max_step; the decks compute the same,
tests/test_max_step.py): 2 ps at LO 5 and 8 GHz, 1.5 ps at LO 11 GHz, 1 ps from LO 14 GHz up.
Runs of mix18's deck at tt by hand on this core, one at a time (cl_db against 1 ps, CPU time):

.. list-table::
   :header-rows: 1

   * - RF
     - 1 ps
     - 1.5 ps
     - 2 ps
     - 3 ps
     - 4 ps
   * - 6 GHz
     - 7.980 dB, 39.1 s
     -
     - +0.005 dB, 21.8 s
     - +0.014 dB, 14.5 s
     - +0.028 dB, 11.4 s
   * - 12 GHz
     - 9.082 dB, 44.3 s
     -
     - +0.016 dB, 22.2 s
     - +0.003 dB, 18.7 s (400 rejected)
     -
   * - 18 GHz
     - 8.706 dB, 39.5 s
     - -0.044 dB, 33.9 s (430 rejected)
     - -0.002 dB, 33.3 s (1,136 rejected)
     - +0.119 dB, 34.1 s
     -
   * - 24 GHz
     - 8.654 dB, 46.4 s
     - +0.145 dB, 45.2 s (1,759 rejected)
     -
     -
     -
   * - 30 GHz
     - 8.824 dB, 39.1 s
     -
     - -0.053 dB, 49.7 s (1,393 rejected)
     -
     - -0.053 dB, 41.1 s

Where the truncation error sets the step, the figure moves by up to 0.15 dB and the run is no
faster, so from LO 14 GHz up the step stays at 1 ps. A first cut at up to 3 ps moved the pump
deck's LO match at 5 GHz at slow from -7.024 to -6.988 dB, across the -7 dB of the stretch row
lo_return_loss (doc/failures.rst), so the step is held to 2 ps and the pump deck keeps 1 ps. The
conversion deck keeps 1 ps with its tight reltol: in that first cut, at 3 ps (6 GHz) and 1.5 ps
(12 GHz), its IF leakage figures moved by 2.4 to 4.3 dB, though its losses moved by 0.011 dB at
most.

``make tolerances`` (``signoff sim design/tolerances.toml tolerances --corner slow --samples 0``,
2026-12-23, on the tree of commit b173a9e, the present core with its leads and wire resistance
extracted) runs the match, pump and stress decks at every frequency they list, and point
transients at codes 0000, 1000 and 1111 at 6, 12 and 18 GHz and at +3 dBm, both at the tight
setting (reltol 1e-4, 1 ps everywhere) and as the sign-off runs them:

.. list-table::
   :header-rows: 1

   * - Deck
     - Setting in the sign-off
     - Figure (worst frequency at slow)
     - Tight
     - Sign-off
   * - match
     - 3e-4, step scaled
     - s11_db (6 GHz)
     - -9.4115
     - -9.4121
   * - match
     - 3e-4, step scaled
     - iso_lo_rf_db (LO 23 GHz)
     - 20.630
     - 20.618
   * - pump
     - 3e-4, 1 ps
     - lo_match_db (5 GHz)
     - -7.0238
     - -7.0238
   * - stress
     - 1e-4, step scaled
     - peak_v (V)
     - 1.16201
     - 1.16201
   * - point transients, 6 GHz
     - 3e-4, 2 ps
     - loss at code 0000, 1000, 1111
     - 10.734, 7.423, 14.208
     - 10.734, 7.428, 14.212
   * - point transients, 12 GHz
     - 3e-4, 1.5 ps
     - loss at code 0000, 1000, 1111
     - 10.759, 8.728, 13.700
     - 10.766, 8.734, 13.703
   * - point transients, 18 GHz
     - 3e-4, 1 ps
     - loss at code 0000, 1000, 1111
     - 10.550, 8.265, 12.476
     - 10.534, 8.267, 12.479
   * - point transients, 18 GHz
     - 3e-4, 1 ps
     - loss at +3 dBm, code 1000
     - 11.950
     - 11.948

Every figure that a row holds stays within 0.016 dB of the tight setting (the point transient at
code 0000, 18 GHz, where only reltol differs). Away from the worst frequencies the match figures
move more, up to 0.19 dB for the isolation at LO 29 GHz (22.8 dB, limit 15 dB) and 0.09 dB for the
return loss at 27 GHz (-10.6 dB), both at 1 ps, from reltol alone; the scaled step moves no match
figure by more than 0.023 dB (isolation at LO 11 GHz). Those figures lie 3 dB or more inside their
limits at every corner in the sign-off's match bench, so none of them sets a row. The stress
peaks move by at most 0.6 mV. Every planted fault reruns its row at these settings in each
sign-off run. The point transients end at 6 ns from 18 GHz up and at 7 ns below it, and mix18 and
conversion at 7 ns (doc/model_note.rst): in every grid and trim run the IF's last two periods agree
within 0.07 dB at 6 ns from 18 GHz up, and the last two pairs of periods of a run at code 1000
within 0.01 dB at 7 ns (runs on the capacitance-only core; not run again here).

Cell wiring resistance
----------------------

The cell configurations extract wire resistance (``parasitics = "rc"``). A node's resistance below
is read from the extracted netlist (``signoff extract``) with the terminals of all the node's
fingers tied together, to the cell's own pin; for the sources, to every node of both VSS edge
straps tied together. The first cut gave 12.4 ohm (end) and 11.3 ohm (inner) on the drain, 1.77
and 0.78 ohm on the gate and about 2 ohm on the sources. Its drain went up one stack 0.8 um wide
(four cuts a via level, one TopVia1, one TopVia2) from the middle of a 0.69 um Metal2 bar, through
one via1 and two contacts a drain stripe.

*What wiring costs.* Added to the first-cut end cell, with the cap bench at slow:

.. list-table::
   :header-rows: 1

   * - Added
     - Capacitance only
     - With resistance
   * - a second stack, Metal2 to TopMetal2, as drawn
     - 0.63 fF
     - 0.53 fF (0.53 at tt, 0.55 at fast)
   * - the same without its TopMetal1 and TopMetal2 pads
     - 0.21 fF
     - 0.18 fF
   * - 1 um of drain bar (0.5 um at each end, over the device)
     - 0.20 fF
     - 0.17 fF
   * - 2 um of drain bar
     - 0.53 fF
     - 0.45 fF
   * - 1 um of 0.69 um Metal2 below the device
     - 0.03 fF
     - 0.03 fF

Most of a stack's cost is the fringe of its 2 x 2 um TopMetal pads, and most of the bar's is its
side facing the source bar 0.43 um away. The bench reads the drain through the wire resistance
while the channel conducts (the gate at vb, the drain at 0 V), so the reading falls as the
resistance rises: on the final end cell's netlist extracted with capacitance only, a resistor at
the D pin gives 32.44 fF at 0 ohm, 32.02 at 0.8, 31.17 at 2.45, 30.12 at 4.6 and 26.72 fF at
12.4 ohm (slow), about 0.5 fF for each ohm removed. That is why the first cut read 25.5 fF with
resistance and 30.7 fF without.

*What is drawn.* Each diffusion stripe carries three contacts at one end (drains at the bottom,
sources at the top, so that no drain stripe faces a source stripe), and each gate head three. The
drain stripes run down past the poly ends as Metal1 teeth into a Metal1 and Metal2 bar 0.72 um tall
below the device, two rows of via1 along it, and from the bar's middle one stack: a Metal2 to Metal5
block 2.1 um tall, TopMetal1 and TopMetal2 over it, 4.5 and 4.0 um wide on the end cell and the
whole bar (19.64 um) on the inner cell. The source bar is Metal2 and Metal3, the source Metal1 is
widened over the gates for two columns of via1, and it runs on from the last sources over the
dummies into the straps. The gate strap is 2.15 um tall, for two rows of TopVia1. Each VSS edge
strap is a Metal1 to Metal4 column 2 um wide over the full height. The layout is read back from GDS
before extraction, and via cuts 0.22 um apart become one via region with one node: every via array
is drawn as columns of cuts that stand further apart, so that the extraction sees the vias spread
along the bar instead of one lumped via in its middle.

*End drain, attempts.* The contacts alone give 0.71 ohm (17 ohm a cut, three a stripe, eight
stripes), and the bench's reading rises about 0.5 fF for each ohm removed before any wiring is
added; 0.8 ohm does not fit within 31.5 fF. With the rest of the final end cell unchanged, only the
stack varied:

.. list-table::
   :header-rows: 1

   * - Stack (Metal2 to Metal5 block, TopMetal width)
     - Drain
     - slow
     - tt
     - fast
   * - 2.1 um, 2.1 um (one TopVia2)
     - 4.60 ohm
     - 29.44 fF
     - 29.24 fF
     - 29.25 fF
   * - 4.1 um, 4.0 um (two TopVia2)
     - 2.52 ohm
     - 31.18 fF
     - 30.96 fF
     - 30.82 fF
   * - 4.5 um, 4.0 um (drawn)
     - 2.45 ohm
     - 31.30 fF
     - 31.07 fF
     - 30.93 fF
   * - 4.9 um, 4.0 um
     - 2.33 ohm
     - 31.50 fF, over
     - 31.28 fF
     - 31.13 fF
   * - 6.0 um, 6.0 um (three TopVia2)
     - 2.01 ohm
     - 32.23 fF, over
     - 32.00 fF
     - 31.82 fF

On earlier drafts, dropping the Metal1 bar (two via1 on each tooth instead) saved about 0.5 fF
for 0.2 to 0.3 ohm more, a Metal3 bar over the drain bar cost about 1 fF an ohm, as the stack
does, and a Metal2 skirt around the stack saved nothing.

*Final figures* (``signoff run`` of both cell configurations on commit d0ebb28, SIGNOFF PASS):

.. list-table::
   :header-rows: 1

   * - Cell
     - Drain
     - Gate
     - Sources
     - gate_node slow, tt, fast
     - drain_node slow, tt, fast
   * - end
     - 2.45 ohm
     - 0.89 ohm
     - 0.86 ohm
     - 93.8, 90.7, 87.3 fF
     - 31.3, 31.1, 30.9 fF
   * - inner
     - 0.73 ohm
     - 0.38 ohm
     - 0.46 ohm
     - 188.9, 184.7, 179.9 fF
     - 128.3, 123.8, 119.5 fF

The aims were 0.8 ohm on the drain, 1.2 ohm on the gate and 0.4 ohm on the sources. The sources
are held by their contacts and via1: 7.9 ohm a source stripe (three contacts, four via1), over
nine stripes 0.88 ohm at the end cell and over 21 stripes 0.38 ohm at the inner cell, before any
bar. Measured to the one VSS port the sources give 0.90 ohm (end) and 0.61 ohm (inner). The end
cell is 14.12 x 13.3 um and the inner cell 26.36 x 20.8 um (were 12.75 and 20.4 um tall); the
VSS straps are the 2 um at each side edge, and the pins keep their layers and edges.

Wire resistance of the core
---------------------------

Every configuration extracts wire resistance (``parasitics = "rc"``), and every sign-off
simulation but .noise solves with KLU (``[spice] options``). The first core lost 3.6 dB at 18 GHz
and 5.3 dB of isolation to its wires, about 3 dB of it in the return to its one VSS pin: all the
cells' sources reached it through a 1.2 um Metal2 bus, 10.1 ohm, and each drain through one narrow
via stack, 11.4 to 12.6 ohm.

*The return.* Metal1 to Metal4 strips, with via arrays between the layers, join the cells' VSS
edge straps (Metal1 to Metal4 columns, cell wiring resistance above). Each strip is at most 20 um
tall, so that no metal is wider than 30 um both ways (which would need slits), and the strips of
one area are bridged every 12.5 um. They fill each gap between cells from the bottom edge to the
gate line, run under the inner cells below their drain bars (so that the end cells' return passes
them), fill the space left of cell 1 above and beside the HPin section out to the left edge, and
right of cell 4 over the HPterm section to Rlt, Cbyp's substrate ties (Metal1 and Metal2 alone
there, under the bias line) and the IF filter; Metal1 and Metal2 along the bottom edge under the
IF filter join the bias generator's return. They stay out from under every gate lead, drain bar
and end-drain lead, and 2 um clear of Cdcb's and the high-pass capacitors' joins. VSS pins lie on
the bottom edge between cells 2 and 3, beside LO and HPI, between cells 3 and 4, at Rlt, beside the
IF filter and at the bias generator, and on the left edge below RF. Magic's resistance extraction
makes one label of a net its port, the last drawn, so the pin between cells 2 and 3 is drawn last:
every figure sees the other pins as points of the strips, which overstates the paths to them. With
the strips bridged every 25 um and no strip under the inner cells, the end cells' source paths
read 1.44 ohm; under the inner cells, 0.98 and 1.01 ohm; with the bridges every 12.5 um and the
strip beside cell 4 out to its edge, the figures below.

*Resistance rows.* The resistance bench (bench/resistance.py, ossel/wires.py) reads the extracted
core and solves its resistor network: each drain and gate node from all its fingers' terminals,
tied, to its pin, each cell's sources to the VSS port with the other cells' sources left open,
and the resistance that the cells' return shares with Cbyp's bottom plates (the voltage on the
plates for a unit current from all the cells' sources to the port). The netlist is the same at
every corner. In ohm, from the run named in the README:

.. list-table::
   :header-rows: 1

   * - Path
     - Limit
     - 1
     - 2
     - 3
     - 4
   * - drain
     - 1
     - 2.56, missed
     - 0.80
     - 0.80
     - 2.56, missed
   * - gate
     - 2
     - 1.06
     - 0.56
     - 0.56
     - 1.06
   * - sources
     - 1
     - 0.94
     - 0.50
     - 0.51
     - 0.98
   * - shared with Cbyp
     - 1
     - 0.077
     -
     -
     -

The end drains stay at 2.59 ohm (cell wiring resistance above: five recorded attempts, and the
next wider stack goes over the cell's drain row). What that costs was measured by scaling the
resistors of chosen nets in the extracted netlist of mix18 at tt (run by hand on the run's own
deck, 2026-12-23): as drawn 8.937 dB; the D1 and D4 resistors at 0.39, about 1 ohm on each end
drain, 8.916 dB; at 1/1000, 8.903 dB; every VSS resistor at 1/1000, 8.788 dB; every drain, gate and
VSS resistor at 1/1000, 8.559 dB. So the end drains cost 0.02 dB against their row, the whole
return 0.15 dB and the remaining wire resistance of the cells' nodes about 0.4 dB.

``make rc-compare`` runs mix18 and match at tt on the core extracted with capacitance only
(design/capacitance.toml) and with wire resistance (the sign-off), and times each ``signoff sim``
command. The figures below come from ``signoff sim design/capacitance.toml mix18`` and ``match`` at
tt on 2026-12-23 and from the clean-clone CI run of commit 3936b81, on the core before its RF leads
were redrawn (not run again on the present core); they ran beside other runs, so their times are
left out (CPU time, below, gives a transient's cost run alone):

.. list-table::
   :header-rows: 1

   * - Figure
     - c
     - rc
   * - Core netlist: resistors
     - 28
     - 7,687
   * - mix18: conversion loss at 18 GHz
     - 8.45 dB
     - 8.94 dB
   * - match: worst RF return loss
     - -10.29 dB (6 GHz)
     - -9.98 dB (6 GHz)
   * - match: least LO-to-RF isolation
     - 20.50 dB (LO 23 GHz)
     - 20.68 dB (LO 23 GHz)

With the mesh and the cells' new wiring, wire resistance costs 0.49 dB at 18 GHz and no isolation,
where it cost 3.6 dB and 5.3 dB on the first core.

CPU time
--------

ngspice spends about 90 % of an RF transient evaluating the devices (``rusage`` of a 10 ns run of
the whole mixer on the first core: 70 of 77 s in loading), and the flat extraction puts every finger
in as a device, so the cost follows the finger count. The bias generator held 352 of the first
core's 472 MOS fingers, idle in every RF transient, and now holds 64 (doc/bias.rst): one 10 ns
transient of the whole mixer at tt fell from 85.9 s to 33.4 s of CPU time
(``signoff sim signoff/ossel_core.toml mix18 --corner tt``, extracted core, before and after).

Beyond that, the tolerances above, mix18 and conversion at 7 ns instead of 10 ns and the point
transients at 6 ns from 18 GHz up cut the time of a run. The runs at each corner's trimmed code
now belong to the model bench, which trims on its own 18 GHz fit rather than fitting it a second
time in a bench of their own, and run each frequency once (the match figures at the conversion
frequencies come from the conversion runs). The
fits keep their whole grids (doc/model_note.rst, lean fits). A command bench starts an ngspice
process whenever fewer are running on the machine than it has cores, rather than a fixed three,
and sets ``minutes`` for a two-core machine.

On the core with its leads two more changes brought the run under the aim. The match and stress
decks and the point transients below LO 14 GHz take a largest step scaled to the LO period, up to
2 ps (simulation tolerances, above): a 7 ns run at 6 GHz takes 21.8 s of CPU against 39.1 s at
1 ps, one at 12 GHz about 30 s against 44.3 s (1.5 ps; 22.2 s at 2 ps). The noise bench's 10 ns
transient ran under Sparse, since KLU has no .noise, and took 167 of the deck's 170 s at tt; it now
runs with KLU in a run of its own and the frozen points load its rawfile (bench/noise.py,
doc/failures.rst): 68 s of CPU for the bench at tt against 184 s.

A 7 ns transient of mix18's deck at 18 GHz and tt on this core, by hand and alone, takes 39.5 s of
CPU: 22.8 s loading the devices and 13.9 s factoring, in 21,336 Newton iterations over 7,048 time
points. The same deck with every VSS piece of the extraction merged into one node takes 28.5 s
(factoring 5.0 s): the VSS net keeps 211 nodes (127 device terminals, 83 nodes of the mesh that
the extraction's reduction left, and one capacitor node) joined by 3,477 resistors, a block about
a sixth dense that the factoring nearly fills. Eight such runs side by side take 49 to 58 s each,
four 49 to 55 s: the machine's cores share more than their time, so a run's CPU time depends on
what runs beside it.

.ci/run prints the cores, the wall time, the CPU time of each configuration (its whole process
tree) and each bench's share: a command bench prints its own CPU time with its children's, and a
deck bench's runs are single ngspice threads, timed from their deck to their log. The clean-clone
CI run of 57c133c, beside that of df88217 (the redrawn core with its leads, before the two changes
above, with other runs on the machine for part of it), the last run before the leads (3936b81) and
the last run with capacitance only (1768e8f), in CPU-minutes:

.. list-table::
   :header-rows: 1

   * - Configuration or bench
     - Runs
     - 57c133c
     - df88217
     - 3936b81
     - 1768e8f (capacitance only)
   * - whole CI run (tests, layout, model, every configuration)
     -
     - 194.6
     - 286.8
     - 230.2
     - 106.4
   * - ossel_mixer, in all
     -
     - 190.0
     - 282.1
     - 223.6
     - 102.6
   * - model
     - 3
     - 82.3
     - 129.1
     - 99.4
     - 44.0
   * - trim
     - 16
     - 49.7
     - 63.6
     - 53.7
     - 30.4
   * - conversion
     - 3
     - 14.4
     - 16.5
     - 15.4
     - 8.0
   * - noise
     - 3
     - 4.1
     - 20.3
     - 15.9
     - 2.4
   * - match
     - 3
     - 9.9
     - 12.6
     - 12.5
     - 6.4
   * - stress
     - 3
     - 5.8
     - 13.0
     - 11.2
     - 3.8
   * - mix18
     - 11
     - 7.2
     - 1.9
     - 9.4
     - 4.5
   * - pump
     - 3
     - 3.7
     - 5.8
     - 6.0
     - 1.9
   * - faults/gate_leads_long (match at three corners)
     - 3
     - 8.0
     - 15.3
     -
     -
   * - ossel_core, in all (DRC, LVS, extraction, mix18 at three corners, its fault)
     -
     - 2.5
     - 2.7
     - 4.3
     - 1.7

The run of 57c133c took 1826 s of wall time on 8 cores with nothing else running, and 194.6
CPU-minutes, 5.4 under the aim of 200 with wire resistance and leads. A second clean-clone run, of
3821121 (documents changed since 57c133c), took 1891 s and 195.6 CPU-minutes, with every row's
figure within 0.005 dB of the first (the extraction numbers the netlist differently each run), and
one of 6c4f680 (the noise points' phases read from the loaded transient) 1792 s and 190.0
CPU-minutes, again within 0.005 dB. Most of the fall from df88217 is the
quieter machine, not the changes: benches whose runs did not change fell too (trim, whose 18 GHz
transients keep 1 ps, from 63.6 to 49.7; conversion from 16.5 to 14.4; pump from 5.8 to 3.7
CPU-minutes). At the pace of runs alone, the two changes save about 18 CPU-minutes a CI run
(from the per-run times above: noise about 6, the model bench's 6 and 12 GHz fits about 8, match,
stress and the faulted match about 4), so a run that shares the machine as that of df88217 did
would again go over 200. On a 2-core machine the run would take about 100 minutes (194.6 CPU-minutes over
two cores; no 2-core machine was run), within the 120-minute limit of a CI run and over the
30-minute aim (pending row ci_wall_time). The model and trim benches take 132 of the 194.6
CPU-minutes; the VSS network is the lever left (fewer VSS terminals, or a return that the
extraction reduces to fewer nodes). The first drawn core's clean-clone CI took 358 CPU-minutes
and 2881 s.
