ossel-mixer datasheet
=====================

ossel-mixer is a passive, drain-pumped, distributed down-conversion mixer for IHP SG13G2, built as a
hard macro for a multiband receiver. It converts RF from 6 to 30 GHz to a 1 GHz IF, with 4 dBm of
LO at RF minus 1 GHz, and its signal path draws no DC power. Four sg13_lv mixing cells sit at the
shunt nodes of two seven-element low-pass ladders at 50 ohm and 40 GHz: a 0.5 dB Chebyshev gate
line that carries the RF and a Butterworth drain line that carries the LO. The LO enters and leaves
the drain line through high-pass sections that present at least 300 ohm at 1 GHz, and an LC
T-network takes the IF from the far end of the drain line. A beta-multiplier bias generator with a
4-bit rppd ladder sets the gate bias VB, trimmed by the code pins. The coils are lumped models
(Q = 10) outside the drawn core, each the ladder's inductance less the core's leads in series with
it.

Every figure on this page is a simulation; no part has been measured. Each table and plot names
the run that made it. The plots and tables are written by ``doc/datasheet.py``; the text around
them is not, and says what each one shows.

Ports and pins
--------------

.. list-table::
   :header-rows: 1
   :widths: 16 10 34 40

   * - Port
     - Direction
     - Level
     - Notes
   * - RF
     - input
     - 50 ohm, 6 to 30 GHz, up to -4.9 dBm, the transistors' input P1dB at 18 GHz at slow (model
       bench of |run|)
     - DC blocked by Cdcb
   * - LO
     - input
     - 50 ohm, 5 to 29 GHz, 4 dBm (RF less 1 GHz)
     - DC blocked by HPin
   * - IF
     - output
     - 50 ohm, 1 GHz
     - AC coupled by Cifo
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - bias generator only
   * - VSS
     - ground
     - 0 V
     - sources of the cells, terminations, DC return, substrate
   * - TRIM3 to TRIM0
     - input
     - static CMOS levels from VDD
     - binary, a higher code gives a higher gate bias, 1000 is the default

The core (ossel_core) adds a pin at every coil terminal: G1 to G4 on the gate line, D1 to D4 on
the drain line, HPI and HPT at the high-pass sections, and IFM and IFO in the IF network. G2, G3,
D2 and D3 have two pins each, one for each of their coils, and D4 has one for Ld34 and one for
Lif1. Each coil joins its two pins outside the core; every lead inside the core between a pin and
its cell or block counts as an inductor in every figure (design note, RF leads).

Operating conditions
--------------------

- Supply VDD 1.08 to 1.32 V (bias generator only), temperature -20 to 85 C.
- The three corners as run, from ``signoff/ossel_mixer.limits.toml``:

  .. list-table::
     :header-rows: 1

     * - Corner
       - MOS
       - VDD
       - Temperature
       - res, cap, hbt
     * - tt
       - tt
       - 1.2 V
       - 27 C
       - typical
     * - slow
       - ss
       - 1.08 V
       - -20 C
       - wcs
     * - fast
       - ff
       - 1.32 V
       - 85 C
       - bcs

- Mismatch: eight fixed-seed samples at tt (conversion loss at 18 GHz), and eight at each of slow
  and fast for the trim.
- LO 4 dBm at RF - 1 GHz from 50 ohm; RF 6 to 30 GHz from 50 ohm at -33 dBm for the small-signal
  figures; IF 1 GHz into 50 ohm.
- Coils outside the core as lumped models with Q = 10; every row runs on the flat extraction of
  the drawn core (Magic, with wire resistance and capacitance) with only the coil models and the
  leads' inductance (build/layout/ossel_leads.spice, from the drawn lengths) outside.
- Trim code 1000 unless a row or plot names another code.

Specification
-------------

The table lists every row of the specification: the locked rows of
``signoff/ossel_mixer.limits.toml`` and the project's rows of ``signoff/ossel_mixer.toml``. At tt is
the figure at the typical corner without mismatch, and Worst is the worst figure over the corners and mismatch samples that the row runs at (the largest for an
upper limit, the least for a lower limit, the one furthest out for a band), and Where names that
corner or sample. A stretch row is printed and gates nothing. A row with no figure is either open
(listed in ``signoff/pending``) or not run (the run had no bench for it).

.. include:: datasheet_rows.rst

Performance
-----------

.. figure:: datasheet_cl_frequency.png
   :alt: conversion loss against RF frequency at tt, slow and fast

   Conversion loss from 6 to 30 GHz at code 1000, with the 12 dB limit; conversion bench of |run|.

.. figure:: datasheet_match.png
   :alt: RF reflection and LO-to-RF isolation against frequency at tt, slow and fast

   RF reflection (LO applied) and LO-to-RF isolation at code 1000, with their limits; match bench
   of |run|.

.. figure:: datasheet_cl_lo_power.png
   :alt: conversion loss at 18 GHz against LO power at tt, slow and fast

   Conversion loss at 18 GHz against LO power from 0 to 8 dBm, code 1000; |lo_drive_run|.

.. figure:: datasheet_compression.png
   :alt: rise of the conversion loss at 18 GHz against RF input power, model and transistors

   Compression at 18 GHz: the rise of the loss over its value at -30 dBm against RF power, the
   behavioural model (lines) and the transistor sweep it was fitted to (points), with each P1dB
   in the legend; model bench of |run|.

Trim
----

The code on TRIM3..TRIM0 sets the gate bias, about 21 mV a step. Production trim steps the 16
codes with an 18 GHz RF tone and picks the code of least conversion loss; the procedure, its
set-up and what it refuses are in ``doc/trim.rst``. In the sign-off, the trim bench runs that
procedure on the behavioural model at each code's voltage, taken from DC runs of the core on
transistors for each mismatch sample at slow and fast, and the model bench picks each corner's
code without mismatch and reruns the transistor conversion and match decks at that code (the
``trimmed_*`` rows above).

.. figure:: datasheet_cl_code.png
   :alt: model conversion loss at 18 GHz against trim code at tt, slow and fast

   The model's conversion loss at 18 GHz at each code's voltage, no mismatch, each corner's trimmed
   code circled; model bench of |run|.

.. include:: datasheet_trim.rst

Behavioural model
-----------------

``model/ossel_mixer.va`` is a Verilog-A model of the whole mixer between 50 ohm ports, for OpenVAF
and ngspice. Its loss is a fit of CL(frf, VB), made in the same sign-off run from transistor
transients of the whole mixer at each corner, with a limiter of the Rapp form fitted to a
transistor sweep of RF power at 18 GHz. Its pins, equations and parameters are in ``model/README.rst``. The model
agreement row holds the model to the transistors at three biases the fit did not use (the best
bias and two codes either side), and the compression row is the model's input P1dB.

Layout
------

.. figure:: ossel_core_layout.png
   :alt: the drawn core, ossel_core

   The drawn core (ossel_core), 786 by 77.5 um, drawn from the GDS that ``make layout`` writes
   (``make layout-plot``).

The gate line runs along the top with Cdcb at its left and the termination row at its right, the
drain line along the bottom with the HPin capacitors beside cell 1 and the HPterm capacitors and
Rlt beside cell 4. Each cell sits on its line node, 71.5, 96 and 79 um apart, with its gate pins on
the top edge straight above it and its drain pins on the bottom edge straight below it, so that each
line coil's two pins are as far apart as the coil is wide. The IF filter and the bias generator sit
at the right. Metal1 to Metal4 strips between, beside and under the cells return the sources, the
terminations and the IF filter to VSS pins on the bottom edge (between cells 2 and 3, beside LO and
HPI, between cells 3 and 4, at Rlt, beside the IF filter and at the bias generator) and on the left
edge below RF. Every VSS pin must be joined to the chip's ground.

Regenerating
------------

After a whole ``signoff run signoff/ossel_mixer.toml`` (``make signoff``) and ``make lo-drive``::

    make datasheet

runs ``python3 doc/datasheet.py build/signoff/ossel_mixer build/signoff/ossel_mixer_lo_drive.sim.lo_drive``,
which rewrites the five plots, ``doc/datasheet_rows.rst``, ``doc/datasheet_trim.rst`` and the
results table between the markers of README.md. Given ``--commit HASH``, the tree both runs were
made on, the captions name it. It reads
every input first and stops with a message, writing nothing, when a bench, corner, sample or figure
is missing or a printed figure is not a number.
