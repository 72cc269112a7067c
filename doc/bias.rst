ossel_bias: gate-bias generator
===============================

``circuit/ossel_bias.spice`` sets the DC level VB of the mixer's gate line. Pins:
``VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 VB``. VB = Vgs(replica) + I * (R_base + code * R_unit). Code
1000 is the default, and a higher code gives a higher VB. Only sg13_lv_nmos, sg13_lv_pmos, rppd
(w = 1 um, b = 0) and cap_cmim are used. The layout is ``layout/ossel_bias.tcl``.

Topology and sizes
------------------

*Current.* The trim step I * R_unit must hold between 15 and 30 mV at every corner. A beta
multiplier alone gives a PTAT current, and its step goes from 0.76 times typical at slow to 1.30
times at fast. The output current is therefore the sum of two parts, and each one times an rppd
ratio gives a voltage that does not depend on the sheet resistance:

- I_P from a beta multiplier: xmn1 (8 fingers) and xmn2 (64 fingers) of sg13_lv_nmos at L = 0.13 um
  and 1.5 um per finger, in weak inversion, with R_ref (3 bars, 47 kohm) under xmn2 and a 1:1 PMOS
  mirror (L = 2 um, 2 um fingers). I_P is about 1.8 uA at tt. L = 0.13 um is used because its
  threshold is about 0.1 V higher than at L = 1 um, so xmn2 leaks less at fast.
- I_C = Vgs(xmc)/R_c: a copy of I_P runs through the stack xms (L = 1 um) + xmc (24 fingers, L =
  0.13 um, 1.5 um per finger, like the cells). The follower xmd is matched to xms and copies
  Vgs(xmc) onto R_c (4 bars, 103 kohm). I_C is about 3 uA at tt. It falls with temperature and with
  a lower threshold.

The mix (lref against lc) makes the mean step the same at slow, tt and fast. The CTAT part is set
by a cell-like threshold, so the code range follows the cells' threshold rather than the mobility.

*Output.* I = I_P + I_C, about 4.8 uA, flows from xmp3 + xmp6 into the replica xmr (sg13_lv_nmos,
L = 0.13 um, w/ng = 1.5 um, 192 fingers, diode-connected). At 25 nA a finger its Vgs is about
0.28 V, which leaves room under 0.62 V for R_base. Under the replica's source sit R_base and the 8,
4, 2 and 1 unit segments (one unit is a 16 um rppd bar, about 4.2 kohm), each built from unit bars.
Each segment is shorted by an sg13_lv_nmos switch whose source is the segment's lower node. The LSB
sits next to VSS, so no switch source is more than 7 units (about 0.14 V) above VSS. The switch
widths (12, 6, 3 and 3 um) keep R_on/R about the same for every bit. An inverter on each TRIM pin
drives its switch. Two dummy unit bars (xrdl, xrdr) with both heads on VSS close the bar row.
VB carries 1 pF of cap_cmim.

*Moving the centre.* Change ``lbase`` (the single R_base bar) and nothing else. VB(1000) moves by
1.37 mV per um at tt and the steps do not change. lbase = 120 um puts code 1000 at 0.618 V at tt.

*Start-up.* A PMOS copy of the loop current (xmps) works against an always-on weak sink (xmns,
0.15/20 um). Their node snb is low only when the loop carries no current. An inverter with a high
threshold (xmjip, xmjin) then drives the injector xmst (1/0.5 um, mirror gate to n1), which starts
the loop within about 0.1 us at tt. At the operating point snb sits within 30 mV of VDD and the
injector's gate is below 0.2 mV. Without xmst the loop still starts from
the devices' leakage: about 30 us at tt, not within 215 us at slow, and about 5 us at fast.

No half-started state was found: the start-up transient with time steps of up to 10 us, a 2 ms
supply ramp with steps of up to 20 us, and a DC sweep of VDD from 0 V all reach the operating point
at tt, slow, fast and the four crossings of design/crossings.toml.

Layout
------

``make build/layout/ossel_bias.gds`` runs ``layout/ossel_bias.tcl``: 127.0 by 83.2 um, DRC clean,
LVS match (``signoff run signoff/ossel_bias.toml``). Devices are drawn by the kit's generators into
cells named ossel_bias_*. Sources and drains drop on Metal1 to Metal2 tracks, one a net in each
channel, and Metal3 risers join the channels.

- Rows from the bottom: the VSS rail with substrate ties; the long bars (R_c, R_ref, R_base) lying
  flat; the ladder's 17 unit bars standing in one row, with the replica in two rows of 96 fingers
  beside it and the 25 um VB capacitor over the bars; the switches above the ladder; the NMOS row;
  the PMOS row in one n-well; the VDD rail with its well ties.
- The ladder bars run dummy, 8, 4, 2, 1, dummy, joined head to head. Each dummy has both heads on
  VSS, as xrdl and xrdr have in the schematic, and LVS matches them.
- xmn1 and xmn2 are in one row, common-centroid: xmn2, xmn1, xmn2, xmn2, xmn1, xmn2 (blocks of
  16 and 4 fingers).
- The pg mirror is interdigitated on one diffusion: two-finger units in the order xmp1 xmp2 xmp3
  xmp4 xmp4 xmp3 xmp2 xmp1. The dd mirror likewise: xmp5 xmp6 xmp6 xmp5. xms and xmd stand as
  xms xmd xmd xms.
- xmst is drawn by one line of the script, so tests/faults/no_startup_injector.patch removes it
  from the schematic and the layout alike.
- Pins: VB on Metal3 at the top edge (x 88.6 to 90.6); VDD on Metal2 at the right edge (y 80.6 to
  82.6); TRIM3, TRIM2, TRIM1, TRIM0 on Metal3 at the right edge (y from 52.4, 49.4, 46.4, 43.4, each
  2 um); VSS on Metal2 at the bottom edge (x 60 to 64).

Benches
-------

- ``bench/bias.sp``: VB at the 16 codes from operating points, altering the TRIM sources, which
  drive the pins through 1 kohm; the steps, the range; ``vb_supply_mv_per_v`` from operating points
  at code 1000 at the corner's VDD and 0.1 V below (the TRIM3 level follows); supply power from a
  20 us transient averaged over 15 to 20 us, printed only once VB has reached its operating value.
- ``bench/startup.sp``: two whole mixers in one 215 us transient. A ramps VDD over 200 us and is
  timed from 99 %. B holds the zero-current state by ``.ic`` (mirror gates at VDD, reference nodes
  and VB at 0; the gate line follows VB at DC) with VDD up, released at 0, without uic.
- ``bench/bias_margin.sp``: the smallest Vds - Vdsat of the PMOS current sources at code 1111. It
  reads device parameters, so it runs on the schematic only:
  ``signoff sim design/schematic.toml bias_margin --corner tt,slow,fast --schematic``.
- ``bench/bias_vb.sp``: the block alone for ``signoff/ossel_bias.toml``, VB loaded by Rfeed into
  Cbyp as kit rppd and cap_cmim.

The bias and start-up benches load VB with the whole mixer (``ossel_mixer``) with RF and LO at 0 V
through 50 ohm and the IF into 50 ohm, so VB drives Rfeed, Cbyp and the four cells' gates. They
probe nets only, never device parameters. signoff maps hierarchical names in probes onto the
extracted core but not in ``.ic`` and ``.nodeset``, so both benches name the generator's nets as the
extraction does (``xdut.xcore.xbias_pg``) and run on the extracted core only; with ``--schematic``
those names do not exist and the run fails. Every operating point runs with the
transient fallback off (``optran 1 1 1 0 10u 0``; a step size of 0 turns it off and keeps Newton,
gmin and source stepping). A failed operating point, or a mirror gate within 0.2 V of VDD, prints
no figure. The start-up reference comes from a separate operating point that a ``.nodeset``
steers to the running state.

Figures
-------

From ``signoff sim signoff/ossel_mixer.toml bias --corner tt,slow,fast --samples 0`` and the
start-up row of ``signoff run signoff/ossel_mixer.toml``, both on the extracted core, the margin
from the command above (schematic) and the offset from ``signoff run signoff/ossel_bias.toml``
(the generator's own extracted layout):

================================  ========  ========  ========
figure                            tt        slow      fast
================================  ========  ========  ========
power_uw                          17.3      13.1      22.5
vb_0000 (V)                       0.442     0.556     0.325
vb_default, code 1000 (V)         0.618     0.729     0.501
vb_1111 (V)                       0.766     0.871     0.650
step_min_mv                       20.9      19.6      21.2
step_max_mv                       22.4      22.1      22.7
range_mv                          324       315       326
vb_supply_mv_per_v                121       145       102
pmos_margin_mv (code 1111)        296       89        500
settle_zero_us                    5.10      6.04      4.23
settle_ramp_us                    0         0         0
settle_us                         5.10      6.04      4.23
vb_offset_mv (ossel_bias row)     -2.0      39.0      -19.3
================================  ========  ========  ========

The settling is VB's own time constant (about 1.1 us at tt) into its 1 pF, Rfeed, Cbyp and the
gates. The best gate bias at 18 GHz with the LO on (doc/design_note.rst) is about 0.62 V at tt,
0.69 V at slow and 0.52 V at fast, and the row vb_code_1000 of signoff/ossel_bias.toml holds code
1000 within 40 mV (two codes) of it.

Crossings, ``signoff sim design/crossings.toml startup --corner
slow_hot,fast_hot_low,slow_passives_fast,fast_passives_slow --samples 0`` on the extracted core
(``make crossings``): settle_us 6.25, 4.30, 4.13 and 6.22 us.

Mismatch, ``signoff sim signoff/ossel_mixer.toml bias --corner slow,fast --samples 8``, run on the
schematic before the core was drawn: step_min
18.8 mV and step_max 23.2 mV at worst, vb_default within 0.710 to 0.732 V at slow and 0.483 to
0.505 V at fast (sigma 7 mV).

What is not met or not known
----------------------------

- VB moves 100 to 145 mV per volt of VDD (no cascode), so 0.1 V of supply is 10 to 15 mV, up to
  three quarters of a code.
- At slow, code 1000 sits 39 mV above the best bias, 1 mV inside the row's limit, and 8 mismatch
  samples spread it by 7 mV sigma. Shortening lbase by about 7 um would centre it between slow
  and fast at about +/-29 mV (estimated from the tt slope, not run).
- The PMOS drain-source margin at slow with code 1111 is 89 mV.
- The replica is far deeper in weak inversion than the cells, so its temperature slope is steeper
  than theirs.

The planted fault tests/faults/no_startup_injector.patch removes xmst from the schematic and the
layout; bias_startup then fails at tt (30 us) and slow (no start).
