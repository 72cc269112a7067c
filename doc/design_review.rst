Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working by hand and
nodal calculation on the kit's model cards. A second reading of the plan added two cases (S1 and
S2). A second round read the first cut's netlists and waveforms (D1 to D3) and the plan for layout,
model and trim (H1 to H4). M1 records a change of the plan's model fit made while building it. A
third round read the drawn core as an RF layout and the plan for leads, returns and CPU time (L1
to L21); the rows below hold the cases that the present core closes. A fifth round read the plan
for the drawn coils, the whole macro, the compression knee and the CPU time (C1).
The table keeps each failing case, its severity, the fix and the run that
covers it. Figures of R1 to R14 come from the first cut on the schematic at the typical corner
unless the run says otherwise. Figures of D1 to D3, H1 and S1 come from ``signoff run
signoff/ossel_mixer.toml`` on the extracted core. The design note (doc/design_note.rst) holds the
full tables.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - At 1 GHz a plain DC block at the LO port hangs the LO source beside the IF filter and takes
       0.7 to 3.9 dB of the IF; a plain d4 termination doubles that.
     - serious
     - HPin and HPterm high-pass sections, 300 ohm into each at 1 GHz at cap wcs.
     - conversion bench prints ``if_in_lo_source_*`` and ``if_in_rlt_*`` at every corner. At tt
       the IF in the LO source is 34 to 43 dB and in Rlt 40 to 50 dB below the IF port. Met.
   * - R2
     - An open far end of the drain line reflects the LO; drains at 5 GHz swing to nearly 1 V.
     - serious
     - Rlt through HPterm from the first cut.
     - pump bench (LO alone at 5, 17, 29 GHz) prints the drain swing, the LO match and each cell's
       LO power at every corner through the stretch row lo_return_loss. No drain swings above
       0.45 V at tt. The LO match is -7.2 dB at 5 GHz at tt and worse at fast (see R9).
   * - R3
     - Rectified LO current lifts the drain line by 80 to 270 mV and moves the best bias.
     - serious
     - Lifdc across Cif returns the DC to VSS, Cifo AC-couples the IF port, trim centred with the
       LO on.
     - conversion bench prints ``d4_mean_*`` and ``if_dc_*``. At tt d4 sits at 24 to 33 mV and
       the IF load carries no DC. Trim with the LO on picks 0111, one code from 1000, at tt, slow
       and fast (datasheet, Trim).
   * - R4
     - LO-to-RF coupling is the overlap plus a third of the channel capacitance, so isolation
       falls under 15 dB for 250 to 300 um of cells.
     - serious
     - Terminated drain line, total width capped by isolation.
     - width sweep in the design note, match bench at every corner (row lo_rf_isolation). With
       224 um of cells the least isolation is 21 dB at tt.
   * - R5
     - A plain beta multiplier's I times R step varies 0.6 to 1.6 times over corners, so 4 bits
       cannot hold both range and step.
     - serious
     - Ladder current derived to track the spread of the best bias.
     - bias bench prints every code's VB, the smallest and largest step and the range at every
       corner. With the present generator the steps stay within 18.5 to 23.0 mV at the three
       corners and the four crossings, and code 1000 lies within 8 mV of the best bias at each
       corner (README, Drawn blocks).
   * - R6
     - The start-up bench can pass without a start-up circuit, or from a stuck generator.
     - serious
     - Worse of a 200 us ramp and the zero-current state, reference from a separate operating
       point, transient fallback off.
     - startup bench at every corner (row bias_startup), 4.05 us at worst on the extracted core
       (clean-clone CI run of commit 1768e8f). The planted fault no_startup_injector removes the
       injector from the schematic and the layout and fails bias_startup: about 30 us at tt and no
       start at slow.
   * - R7
     - A trim row fitted only over the code range cannot see a range shortfall.
     - serious
     - Fit 100 mV beyond both ends, no value near the fitted edge, 16 strictly rising codes. The
       trim bench now fits each sample over codes 0100 to 1100 (L15); a best bias within 10 mV of
       either end still gives no value, so a shortfall fails the row.
     - trim bench (row trim, slow and fast, eight samples each): worst error after trim 0.0187 dB
       (slow sample 7, clean-clone CI run of commit 3216c20). The planted fault ladder_top_short
       shorts the top segment in the schematic and the layout; codes 1000 to 1111 then repeat 0000
       to 0111, and all 16 trim runs give no value. Met.
   * - R8
     - Coil loss and phase spread take 1.9 to 2.8 dB at 30 GHz and tilt flatness.
     - serious
     - Budget rebalanced to 7 dB of mixing.
     - cl_30g and flatness at every corner, and the passive line run in the design note. At tt
       cl_30g is 8.4 dB and flatness 1.2 dB.
   * - R9
     - 4 dBm cannot pump cells sized to the capacitance budget alone.
     - serious
     - Cells sized by LO drive and isolation as well, padding makes up the shunts.
     - width sweep in the design note (Cell widths) and the pump bench. The drains after the inner
       cells still see little LO above 17 GHz (0.16 V at d4 at 17 GHz at tt); conversion loss meets
       its row regardless (doc/failures.rst, LO absorbed by the first cells).
   * - R10
     - A series resistance for Q = 10 at the LO puts LO-frequency loss on the IF.
     - minor
     - Parallel resistance for Q = 10 at the carried frequency, series for Q = 10 at 1 GHz.
     - coil comparison in the design note (Coil model and line loss): 0.41 dB less loss at 30 GHz
       at tt than the series model.
   * - R11
     - Kind models runs no DRC, LVS or extraction.
     - serious
     - A configuration of kind analog for each drawn block.
     - Every leaf and the core have a configuration of kind analog in signoff/, each DRC clean,
       matching its schematic and holding its own rows on its extraction (README). Met.
   * - R12
     - Drain voltages reach 1.42 to 1.49 V at 7 dBm of LO with an open far end.
     - serious
     - Terminations of R2, DC return of R3, a project row.
     - stress bench, project row device_voltage (1.32 V) at every corner. The largest pair is
       gate to drain at 29 GHz: 1.08 V at tt, 1.16 V at slow, 1.17 V at the worst crossing.
   * - R13
     - Capacitors at cap bcs and thin margins on Cdcb, the d1 shunt, the IF rejection and S11.
     - minor
     - Capacitors sized at cap bcs, top plates toward the line nodes, margins tracked.
     - match bench, and the conversion bench prints the IF filter's own 5 GHz rejection
       (``if_filter_rejection_5g_db``) at every corner. The top-plate rule is replaced by H1.
   * - R14
     - 190 to 290 transients of up to a minute each approach the 30 minute aim.
     - minor
     - Short match transients, no repeated work, run time printed.
     - .ci/run prints the wall time, and now the CPU-minutes of every configuration and bench
       (L6, L16). The schematic's figures of this row were outgrown by the drawn core.
   * - S1
     - The assembled core is never drawn, checked or extracted, so a swapped code pin or the
       wiring between leaves would go unseen.
     - serious
     - ossel_core gets its own layout and configuration of kind analog, and the rows run on its
       extracted netlist with only the coils outside.
     - signoff/ossel_core.toml (DRC, LVS, extraction, 18 GHz loss of the whole mixer on the
       extracted core), and every locked row runs on the flat extraction of the core. The planted
       fault trim_pins_swapped swaps the TRIM3 and TRIM2 pads and fails LVS of the core. Met.
   * - S2
     - Parts ship at the trimmed code, but flatness, return loss and isolation are judged only at
       code 1000.
     - serious
     - Run the conversion and match benches at the code trim picks as well, and report the worse.
     - model bench at tt, slow and fast (code 0111 at each), rows trimmed_*: worst loss
       9.20 dB, flatness 1.34 dB, S11 -9.03 dB, isolation 20.1 dB (clean-clone CI run of commit
       1768e8f). Met.
   * - D1
     - A start-up keeper holds the beta multiplier off against its own injector. It was added so
       that removing the injector fails the start-up row, which makes the design weaker so that a
       fault is caught.
     - serious
     - Keeper removed. The injector alone starts the loop.
     - startup bench at tt, slow, fast (4.05 us worst) and at the four crossings (4.14 us worst,
       ``make crossings``), all on the extracted core with the present generator. Without the
       injector the loop starts from leakage in about 30 us at tt and never at slow, so
       no_startup_injector still fails bias_startup. No half-started state was found. Met.
   * - D2
     - The bias and start-up benches load VB with 200 kohm and 5 pF, not with the gate line and
       the cells.
     - serious
     - Both benches instantiate the whole mixer with RF and LO at 0 V through 50 ohm.
     - bias and startup benches on the extracted core: start-up 3.34 us at tt, 4.05 us at slow.
       Met.
   * - D3
     - VB follows the supply by about 80 mV/V, so a part trimmed at 1.2 V and run at 1.08 V sits
       about half a code off.
     - minor
     - The sensitivity is printed for the datasheet. No cascode was added.
     - bias bench figure ``vb_supply_mv_per_v`` at code 1000, at most 112 mV/V (slow) on the
       extracted core with the present generator (doc/bias.rst, Figures), so 0.1 V of supply moves
       VB by up to about half a code. Printed, not improved (L5).
   * - H1
     - Cdcb's Metal5 bottom plates on the RF port add about 30 fF outside g1's shunt and take the
       worst S11 to about -7.4 dB.
     - serious
     - Every bottom plate on VSS or on a node whose shunt counts it: Cdcb's on G1 (with the end
       cell's gate padding cut and a matching pad at G4), the high-pass capacitors' on HPI and HPT,
       Cifo's on IFO.
     - match bench on the extracted core: worst S11 -8.91 dB at slow. Extracted capacitance of
       every line node against its shunt in the design note (Line nodes, ``make nodes``): every
       node but the end drains D1 and D4 within its shunt (signoff/pending, line_nodes). Met for
       G1.
   * - H2
     - A compression term fitted 30 dB below compression leaves the model's P1dB an assumption.
     - serious
     - An 18 GHz sweep of RF power on transistors at each corner, the cubic fitted to it.
     - model bench at every corner. The cubic reached 1 dB later than the transistors and was
       replaced by a limiter (C1). The stretch row compression is missed at every corner.
   * - H3
     - No trimmed code at tt, and plain decks cannot take a code chosen at run time.
     - minor
     - Each corner's trimmed code from its code voltages without mismatch, and a command bench that
       runs the conversion and match decks at that code.
     - the model bench, which trims each corner on its own 18 GHz fit, as S2. Met.
   * - H4
     - The trim error compares the model as run with the minimum of its own fit, two different
       quantities.
     - serious
     - Both sides from the model as run in ngspice and read by the same tone measurement.
     - trim bench, where the best continuous bias is a search over VB on runs of the same model
       read by the same measurement (about 130 model runs a sample), and tests/test_trim.py with
       known loss curves worked by hand. Met.
   * - M1
     - The plan's fit, a least-squares quadratic of CL in VB, misses the transistor points by up to
       1.43 dB, because the loss rises about four times faster above the best bias than below; its
       minimum lies 38 to 55 mV low, so the model agrees with the transistors only to 0.71 dB at tt
       and the trim picks codes that cost the real part loss.
     - serious
     - The quartic in VB through the five points of the axis, VB held to the axis in the model.
       This change of the plan was not put through an independent review; it is recorded here
       with its run.
     - model bench (row model_agreement), now at three unfitted biases (L14): 0.11, 0.11 and
       0.11 dB at tt, slow and fast in the clean-clone CI run of commit 3216c20. The quadratic's
       largest residual at 18 GHz stays printed (``fit_residual_18g_db``, 0.64 to 0.70 dB). Met.
   * - L1
     - The cells sat 109 to 117 um below their gate pins on 3 um TopMetal1 straps, about 0.1 nH in
       series with each gate shunt, which no bench saw; with 0.10 nH at each of G1 to G4 the whole
       mixer at tt gave cl_30g 14.5 dB, flatness 7.6 dB and S11 -1.7 dB at 30 GHz.
     - serious
     - Each cell on its line node, its gate pins straight above it and its drain pins straight
       below, two pins and two leads at each inner node so that every lead is in series with a
       coil; every lead in build/layout/ossel_leads.spice (make layout, layout/leads.py), placed by
       ossel_mixer in every bench; the coils outside the core sized less the drawn leads (design
       note, RF leads). Extraction has no inductance: pending row lead_inductance (tool:).
     - every row on the core with its leads in the clean-clone CI run of 3216c20 (worst conversion
       loss 9.62 dB at 12 GHz, fast; flatness at most 1.30 dB; worst S11 -9.41 dB at slow). The planted fault gate_leads_long (cells 114 to 121 um below their gate pins) is not
       caught: rf_return_loss holds at -7.29 dB (slow) on the faulted core, because each lead is in
       series with its coil, and the joins it stretches inside the core carry no inductance
       (design note, RF leads). Open: the fault stays in signoff/pending as a miss.
   * - L2
     - Cbyp hung on 150 um of TopMetal1 (0.14 nH) from Rterm, and Rlt on a long wire from HPterm,
       leads that nothing counted.
     - serious
     - The termination row draws Cbyp's five units beside Rterm, joined by an 8 um TopMetal1
       column; Rlt sits against HPterm's outer capacitor on a 3 um stub. Both are inside the core
       and listed as not modelled in the design note.
     - match and pump benches on the redrawn core in the clean-clone CI run of 3216c20: worst RF
       return loss -9.41 dB at slow, LO return loss -7.02 dB at slow.
   * - L7
     - The G3 and G4 pins were 31 um apart and G1 to G3 46 and 52 um, while a 0.25 nH coil at
       Q = 10 is 60 to 100 um across.
     - serious
     - The cells 71.5, 96 and 79 um apart, so that each line coil's pins are as far apart as a
       two-turn TopMetal2 spiral of its value is wide (design/coils.py, current-sheet estimate,
       Q above 10 from 6 GHz).
     - design note, RF leads (coil footprints) and tests/test_coils.py, which hold every line
       coil within its pin pitch at Q of 10 or more. Met.
   * - L8
     - At G1, Cdcb and the RF entry joined at the coil end of the strap, so a lead had to sit where
       the wire really runs.
     - minor
     - One inductor a lead, each device at the end where it joins: Cdcb and the RF entry at cell 1,
       the termination at cell 4, the high-pass capacitors 2.7 um below cells 1 and 4.
     - the lead list written by the core's script and the netlist of ossel_mixer; layout DRC and
       LVS of the core in the clean-clone CI run of 3216c20. Met.
   * - L9
     - The command benches rewrite the mixer's includes, so a relative include of a build file
       breaks the model, trim and trimmed benches, and a stale lead file could pass unseen.
     - minor
     - The lead file is an output of the core's make rule, written after the GDS; mixer_top
       rewrites its include to an absolute path; ossel/leads.py stops every bench on a missing
       lead file or one older than the core's GDS (command benches before they simulate, deck
       benches in their post).
     - tests/test_leads.py (missing, stale and fresh files, the rewritten include, every deck
       bench that loads the mixer has a checking post). Met.
   * - L10
     - 30 points a period read a device-voltage peak up to 7 mV low.
     - minor
     - The stress bench keeps reltol 1e-4 and at least 34 points a LO period (1 ps at LO 29 GHz;
       the scaled step gives 60 at LO 11 GHz and 100 at LO 5 GHz), not the RF decks' reltol.
     - stress bench, row device_voltage, in the clean-clone CI run of 3216c20: 1.16 V at slow
       against 1.32 V; ``make tolerances``: the peaks move by at most 0.6 mV against 1 ps. Met.
   * - L3
     - The cells' sources, Cbyp and Rlt returned through a 1.2 um Metal2 bus 150 to 250 um long to
       one VSS pin, about 10 ohm shared by every cell and carrying 2 to 5 mA of rectified LO, which
       a capacitance-only extraction did not see.
     - serious
     - A VSS mesh of Metal1 to Metal4 plates under, between and over the cells, out to the ports,
       the terminations and the IF filter, with VSS pins beside RF, LO, HPI, Rlt and the IF filter;
       the cells' VSS straps are Metal1 to Metal4 columns.
     - resistance bench, rows source1_path to source4_path and shared_return: 0.94, 0.50, 0.50 and
       0.98 ohm, and 0.080 ohm shared with Cbyp (was 10.1 ohm for all four tied), in the
       clean-clone CI run of commit 3216c20, on the strips of the redrawn core. Met.
   * - L12
     - With wire resistance extracted the 18 GHz loss was 11.99, 12.13 and 12.30 dB at tt, slow
       and fast, and cl_12g, cl_24g and cl_30g failed at tt; each drain had 11.4 to 12.6 ohm of
       common path to its pin, each gate 1.5 to 2.6 ohm.
     - serious
     - Every configuration extracts wire resistance. The cells' drains run through Metal1 teeth
       into a Metal1 and Metal2 bar below the device with via1 all along it and one wide stack to
       TopMetal2 (the inner cells' as long as the bar), three contacts a stripe and a head, and
       via arrays drawn as columns that the extraction keeps apart (design note, cell wiring
       resistance).
     - every row on the "rc" extraction: conversion loss at most 9.62 dB (12 GHz, fast),
       flatness at most 1.30 dB; resistance rows drain2_path and drain3_path 0.80 ohm, gate1_path to gate4_path
       0.56 to 1.06 ohm, in the clean-clone CI run of commit 3216c20. The end drains miss their
       1 ohm row (L17).
   * - L13
     - The shared source resistance lifted the sources with the rectified and LO currents, and
       LO-to-RF isolation at tt fell from 20.6 dB to 15.3 dB.
     - serious
     - The VSS mesh of L3.
     - match bench on the "rc" extraction at every corner: least isolation 20.4 dB at fast
       (20.6 dB at tt), in the clean-clone CI run of commit 3216c20. Met.
   * - L17
     - The end drain (30.7 of 31.5 fF) needs about ten times the via area to reach 1 ohm, and a
       mesh under its bar or the D1 and D4 wires would spend the same margin.
     - serious
     - A stack and a micron of bar were measured first (0.53 and 0.17 fF at slow with resistance
       extracted); the mesh keeps 2 um clear of the D1 and D4 wires and out from under the drain
       bars. Five stacks were drawn on the end cell: 2.01 ohm fits only at 32.23 fF, and the drawn
       stack gives 2.45 ohm in the cell at 31.30 fF, 2.56 ohm to the core's pin. The diffusion
       contacts alone take 0.71 ohm.
     - ``signoff run signoff/ossel_cell_end.toml`` (drain row 31.3 fF at slow) and rows
       drain1_path and drain4_path (2.56 ohm on the redrawn core, single 2 um leads), open in signoff/pending with their loss: at 1 ohm
       the 18 GHz loss at tt would be 0.02 dB lower (design note, wire resistance of the core).
   * - L18
     - Tying every source and every VSS pin together reads four 3.5 ohm returns as 0.9 ohm, and a
       drain-stack fault costs only a fraction of a dB, so no row would catch it.
     - serious
     - The resistance bench reads the extracted netlist and prints a row a drain, a gate and a
       cell's own source path (the other cells open), and the return shared with Cbyp; its reader
       is tested on a known ladder, both orders and garbled netlists (tests/test_wires.py). The
       planted fault drain_stack_narrow draws the inner cells' stack at its first width.
     - drain_stack_narrow fails drain2_path (5.56 ohm) in the clean-clone CI run of commit
       3216c20. Met.
   * - L4
     - signoff's ``[spice] options`` reach every simulation, so a tolerance loosened there would
       reach the start-up bench, whose fault is caught only by a 30 us leakage start at tt.
     - serious
     - The configuration keeps reltol 1e-4. Only the RF transient decks whose every figure held
       within 0.05 dB of it at slow include bench/rf_options.inc (reltol 3e-4): mix18, match, pump
       and the command benches' point transients. conversion keeps 1e-4, since its IF leakage
       figures move by up to 13.4 dB between the settings. The largest step, 1 ps, is scaled to
       the LO period below LO 14 GHz (up to 2 ps) only in match, stress and the point transients;
       conversion, mix18, pump and noise keep 1 ps.
     - ``make tolerances`` at slow (design note, simulation tolerances), against reltol 1e-4 at
       1 ps: the worst row figure moves by at most 0.016 dB (the point transient at code 0000,
       18 GHz), on the core of commit 58bf54b.
       Every planted fault of the models configuration but gate_leads_long (L1), and the layout
       fault of the core, caught in the clean-clone CI run of commit 3216c20. Met.
   * - L5
     - Removing VB's supply slope would move VB(1000) less the best bias from +39 and -19 mV to
       about +54 and -34 mV, outside the 40 mV window.
     - serious
     - The slope stays and is printed. The new bias generator centres code 1000 within 8 mV of the
       best bias at every corner, which leaves the window 32 mV of margin.
     - bias bench ``vb_supply_mv_per_v`` (doc/bias.rst, Figures) and row vb_code_1000 of
       ``signoff run signoff/ossel_bias.toml``: -4.1, +6.5 and +7.8 mV at tt, slow and fast in the
       clean-clone CI run of 3216c20 (README, Drawn blocks). Printed, not lowered.
   * - L6
     - 350 of the core's 525 extracted devices were the bias generator's idle fingers, a model
       bench run took 34 CPU-minutes, and the whole CI 358 CPU-minutes on 8 cores, so it could not
       land on 2.
     - serious
     - The bias generator with 64 fingers (was 352), 237 devices in the core; tolerances deck by
       deck (L4); conversion and mix18 at 7 ns and the point transients at 6 ns from 18 GHz up, each
       held by the settle check; the runs at the trimmed code join the model bench, on its own fit,
       and run each frequency once; command benches start a run while the machine has a core to
       spare and set ``minutes``; .ci/run prints the cores, the wall time and the CPU-minutes of
       every configuration and bench. The grids that would let the fits use fewer transients showed
       that none holds (L11, L15).
     - One 10 ns transient of the whole mixer: 85.9 s before, 33.4 s of CPU with the new
       generator (capacitance only). Clean-clone CI run of commit 1768e8f: 106.4 CPU-minutes, 904 s
       of wall time on 8 cores, on a host that ran a fixed reference transient 20 % slower than earlier that day;
       four earlier clean-clone runs took 89.4 to 99.3. Open: the aim of 100 CPU-minutes has no
       margin for the host's own spread.
   * - L11
     - The quartic that replaced the plan's quadratic (M1) had no review; its check sat at one bias.
     - minor
     - The fit is made in every CI run at every corner on the core as it is, and judged at three
       biases that it never used. At the other fit frequencies no fit through fewer than five
       points follows the grid: 18 GHz's quartic moved in level and tilt through the best pair of
       points misses the others by up to 1.54 dB, corrected through three points by 0.75 dB, and a
       frequency's own cubic by 1.70 dB (``make fits``, doc/model_note.rst).
     - model bench, row model_agreement: 0.11, 0.11 and 0.11 dB at tt, slow and fast, each the
       worst of three biases, in the clean-clone CI run of commit 3216c20 (wire resistance
       extracted, leads counted). Met.
   * - L14
     - A model card committed once would ease the specification's check and can hide a stale fit;
       a check next to the best bias sits on the flat bottom.
     - serious
     - No card is committed. The agreement row takes the worst of three unfitted biases: the
       fitted best bias and two codes either side of it.
     - model bench at tt, slow and fast, each fitting its own card; the error at 21 GHz, which the
       fit does not use, is printed and gates nothing (0.07, 0.09 and 0.04 dB at tt, slow and fast).
   * - L15
     - One card per corner would trim every seed on the nominal loss curve, a test of the DC codes
       alone.
     - serious
     - The trim bench keeps its own 18 GHz fit on each sample. Across the whole axis no fit
       through fewer than five points holds the pick (``make fits``, trimgrid), so the fit is the
       quadratic through three transients at codes 0100, 1000 and 1100, where the trim reads the
       curve (doc/model_note.rst, Lean fits).
     - trim bench at slow and fast, eight samples each: trim error at most 0.0187 dB (slow sample
       7), error before trim at most 0.181 dB, in the clean-clone CI run of commit 3216c20 (wire
       resistance extracted, leads counted). Met.
   * - L16
     - CPU aims set before wire resistance and with an escape through a pending row could let a
       CI land on 8 cores that a 2-core session cannot land.
     - serious
     - Firm aim: at most 150 CPU-minutes for the whole CI with wire resistance and leads, measured
       on every core that changes. No pending row covers it.
     - .ci/run's printed CPU-minutes: 178.4 (1731 s on 8 cores) on the clean-clone run of commit
       3216c20, 154.5 (1535 s) on that of a8076fc, 180.5 (1750 s) on that of d537838 and 147.0
       (1506 s) on that of 08fc2b5, the same benches, and 374.0 (3682 s) on that of 83bbd64 on a
       host about 2.3 times slower (design note, CPU time), with the trim bench's
       three-point fit and the redrawn VSS strips (194.6 on 57c133c before them). Not met reliably: the
       model bench takes 67 to 85, and the rest of the VSS network's density lies in the cells
       (design note, CPU time).
   * - C1
     - The 0.3 dB compression row was no larger than the error of its own reference. Read linearly
       between sweep points 3 dB apart, the transistors' P1dB came out 0.14 to 0.17 dB low
       (-4.49 against -4.32 dBm at tt), and the cubic model reached 1 dB 0.96 to 1.34 dB after the
       transistors.
     - serious
     - A limiter of the Rapp form with its smoothness fitted replaces the cubic. -30 dBm stays the
       reference; after the coarse sweep two transistor points 0.4 dB either side of the estimated
       P1dB bracket it and it is read between them. The project row compression_model holds the
       model's P1dB within 0.3 dB of the transistors'. The reader is tested on a Rapp law with a
       known P1dB, both orders, and a sweep that never compresses 1 dB (tests/test_model.py).
     - model bench at tt, slow and fast: transistors -4.32, -4.88 and -3.88 dBm, model -4.30,
       -4.87 and -3.85 dBm, at most 0.023 dB apart, in the clean-clone CI run of commit 3216c20.
       Met. The stretch row compression stays missed (signoff/pending).
