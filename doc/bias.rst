ossel_bias: gate-bias generator
===============================

``circuit/ossel_bias.spice`` sets the DC level VB of the mixer's gate line. Pins:
``VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 VB``. VB = Vgs(replica) + I * (R_base + code * R_unit). Code
1000 is the default, and a higher code gives a higher VB. Only sg13_lv_nmos, sg13_lv_pmos, rppd
(w = 1 um, b = 0), cap_cmim and the kit's cparasitic (estimated wire loads) are used.

Topology and sizes
------------------

*Current.* The trim step I * R_unit must hold between 15 and 30 mV at every corner. A beta
multiplier alone gives a step that goes from 0.76 times typical at slow to 1.30 times at fast even
in weak inversion (measured on a first cut), because its current is PTAT. The output current is
therefore the sum of two parts, and each one times an rppd ratio gives a voltage that does not
depend on the sheet resistance:

- I_P from a beta multiplier: xmn1 (8 fingers) and xmn2 (64 fingers) of sg13_lv_nmos at L = 0.13 um
  and 1.5 um per finger, in weak inversion, with R_ref (3 bars, 47 kohm) under xmn2 and a 1:1 PMOS
  mirror (L = 2 um). I_P is about 1.8 uA at tt, and I_P * R is PTAT. L = 0.13 um is used because its
  threshold is about 0.1 V higher than at L = 1 um. A 160 um xmn2 at L = 1 um leaked 2.6 uA at fast
  with its gate at 0 V, about as much as its operating current, and no zero-current state could
  exist.
- I_C = Vgs(xmc)/R_c: a copy of I_P runs through the stack xms (L = 1 um) + xmc (24 fingers, L =
  0.13 um, 1.5 um per finger, like the cells). The follower xmd is matched to xms and copies
  Vgs(xmc) onto R_c (4 bars, 103 kohm). I_C is about 3 uA at tt. It falls with temperature and with
  a lower threshold.

The mix (lref against lc) was chosen from a grid over both lengths so that the mean step is the
same at slow, tt and fast. The CTAT part is set by a cell-like threshold, so the slope of the code
range follows the cells' threshold rather than the mobility.

*Output.* I = I_P + I_C, about 4.8 uA, flows from xmp3 + xmp6 into the replica xmr (sg13_lv_nmos,
L = 0.13 um, w/ng = 1.5 um, 192 fingers, diode-connected, bulk at VSS). At 25 nA per finger its
Vgs is about 0.28 V. That low density leaves room under 0.62 V for R_base: eight steps of 22 mV
take 0.18 V of the 0.62 V. Under the replica's source sit R_base and then the 8, 4, 2 and 1 unit
segments (one unit is a 16 um rppd bar, about 4.2 kohm). Each segment is built from unit bars, so
the binary ratios do not depend on the bars' end resistance. Each segment is shorted by an
sg13_lv_nmos switch whose source is the segment's lower node. The LSB sits next to VSS, so no
switch source is more than 7 units (about 0.14 V) above VSS. The switch widths (12, 6, 3 and 3 um)
scale with their segments, so R_on/R is about the same for every bit. Bit 3 is given the same
width as bit 2 because its source sits highest. An inverter (sg13_lv, 1 um / 0.5 um) on each TRIM
pin drives its switch. The replica's body effect adds about 9 % to every step, and that is
included in all the figures below. VB carries 1 pF of cap_cmim. With VB's source resistance of
about 60 kohm, that puts a pole near 3 MHz on supply coupling and noise, and it gives the gate
line's feed resistor a low impedance at RF. It adds only about 60 ns to the start-up.

*Moving the centre.* Change ``lbase`` (the single R_base bar) and nothing else. VB(1000) moves by
1.37 mV per um at tt and the steps do not change. With lbase = 1 um the centre would be 0.456 V,
the lowest this replica allows. lbase = 120 um puts code 1000 at 0.618 V at tt, the best bias with
the LO on. Going up costs the same amount of the PMOS drain-source margin at slow with code 1111.

*Start-up.* A PMOS copy of the loop current (xmps), working against an always-on weak sink (xmns,
0.15/20 um), makes a sense node that is low only when the loop is off. Two inverters with skewed
thresholds read it. The low-threshold one drives the keeper xmkp (0.15/2 um, n1 to VSS). The
high-threshold one drives the injector xmst (1/0.5 um, mirror gate to n1). The keeper defines
the off state. Without the keeper the loop starts from the models' sub-threshold leakage, in 4 us
at fast and 30 us at tt, so a test with the start-up removed would pass at fast. With the keeper,
the zero-current state stays put for the whole 215 us run at every corner once xmst is removed.
As the current rises the keeper lets go first. An earlier version drove both from one sense
output, and a ramp run with coarse time steps locked it up at VB = 0.38 V. At the operating point
both are off and the sense draws about 1.2 uA.

Benches
-------

``bench/bias.sp`` takes VB at the 16 codes from operating points, altering the TRIM sources, which
drive the pins through 1 kohm. Every op runs in a fresh plot, and a code's value is stored only if
that op produced VB, so a failed op prints an ERROR line and no VB or step figure. The bench also
prints the steps, the range and the smallest Vds - Vdsat of the PMOS sources at code 1111, from
the model's operating-point values. Supply power comes from a 20 us transient that ramps VDD and
TRIM3 from 0 and averages the supply current over 15 to 20 us. It is printed only if VB has
reached its operating value. The load is a 200 kohm rppd and 5 pF of cap_cmim.
``bench/startup.sp`` runs two copies of the generator in one 215 us transient:

- A: a 200 us VDD ramp, timed from 99 %.
- B: the zero-current state held by ``.ic`` (mirror gates at VDD, reference nodes, VB and the load
  at 0) with VDD up, released at t = 0. No uic is used, so the held state is a consistent DC
  solution.

The operating value comes from a separate op, which a .nodeset steers to the running state,
because without the start-up device the zero state is a DC solution too. ngspice's transient
fallback is deselected with ``optran 1 1 1 0 10u 0`` in both benches. The step size 0 turns it off,
and the first three fields keep Newton, gmin and source stepping. ``optran 0 0 0 ...`` would switch
those three off as well. Checked in /tmp:

- ``optran 0 0 0 100n 10u 0`` gives "Transient op finished successfully" where
  ``optran 0 0 0 0 10u 0`` fails.
- A bench copy with a forced op failure prints no figure.
- A project copy with xmst deleted gives "never settles" and no settle_us at tt, slow and fast,
  and also at fast-hot 1.08 V and slow-hot by hand.

The transient takes about 6 s per corner and the bias bench about 3 s.

Figures
-------

Made by ``signoff sim signoff/ossel_mixer.toml bias --corner tt,slow,fast`` and the same for
``startup`` (schematic, estimated wire loads, lbase = 120 um):

================================  ========  ========  ========
figure                            tt        slow      fast
================================  ========  ========  ========
power_uw                          17.3      13.1      22.5
vb_0000 (V)                       0.442     0.556     0.324
vb_default, code 1000 (V)         0.618     0.729     0.500
vb_1111 (V)                       0.766     0.871     0.650
step_min_mv                       20.9      19.5      21.2
step_max_mv                       22.4      22.0      22.6
range_mv                          324       315       325
pmos_margin_mv (code 1111)        295       89        500
settle_zero_us                    4.89      5.78      4.04
settle_ramp_us                    0         0         0
settle_us                         4.89      5.78      4.04
================================  ========  ========  ========

The best gate bias at 18 GHz with the LO on (doc/design_note.rst) is about 0.62 V at tt, 0.69 V
at slow and 0.52 V at fast, so code 1000 lies within two codes of it at every corner and the range
holds at least five codes on each side.

Other conditions with lbase = 120 um:

- Fast-hot at 1.08 V (``--corner fast --at vdd=1.08``): steps 19.5 to 21.0 mV, vb_default 0.474 V.
- Slow-hot (``--corner slow --at temp=85``): steps 20.4 to 22.0 mV, vb_default 0.619 V, margin
  158 mV.

Runs made before the centre moved (lbase = 32.4 um, code 1000 at 0.499 V at tt), not repeated
since; lbase does not change the steps:

- ss with res and cap bcs: steps 20.8 to 22.6 mV, margin 186 mV, settle 3.2 us (by hand in /tmp).
- ff with res and cap wcs: steps 21.4 to 22.7 mV, settle 5.0 us (by hand in /tmp).
- Mismatch (``--corner slow,fast --samples 8``): step_min 20.0 mV at worst, step_max 23.7 mV at
  worst, vb_default within 10 mV of nominal, every step positive.

What is not met or not known
----------------------------

- The PMOS drain-source margin at slow with code 1111 is 89 mV after the centre moved up. It is
  positive, but a higher centre would need a lower replica Vgs (more fingers) rather than more
  R_base.
- Supply sensitivity is about 80 mV/V at code 1000 (no cascodes), mostly from xmn2's drain
  following VDD. The supply is static here, but a cascode on xmn2 would remove most of it.
- ``pmos_margin_mv`` reads device parameters inside the cell, so it needs the schematic. Once the
  block has a layout key, drop that line or run the bench with ``--schematic``. Otherwise the
  ngspice error voids the bias run.
- The replica is large (192 fingers, 288 um) and far deeper in weak inversion than the cells. Its
  temperature slope is steeper than theirs. At the corners the code 1000 bias stays within two
  codes of the best bias, but the slow-hot and fast-cold crossings of the mixer have not been run.
- The bias bench also prints ``iavg`` (A) and ``vbend`` (V) from its ``meas`` lines. Both are
  positive and no row reads them.

The planted fault tests/faults/no_startup_injector.patch removes xmst and must fail bias_startup at
every corner; the faults check of ``signoff run`` applies it.
