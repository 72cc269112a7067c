ossel_bias: gate-bias generator
===============================

``circuit/ossel_bias.spice`` sets the DC level VB of the mixer's gate line. Pins:
``VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 VB``. VB = Vgs(replica) + I * (R_base + code * R_unit). Code
1000 is the default, and a higher code gives a higher VB. Only sg13_lv_nmos, sg13_lv_pmos, rppd
(w = 1 um, b = 0) and cap_cmim are used, and no subcircuit of the project carries ``m``. The layout
is ``layout/ossel_bias.tcl``.

The generator has 64 MOS fingers. The drawn core is extracted flat, and Magic extracts every
finger as a device of its own, so each finger costs as much as a mixing cell's finger at every
time step of an RF transient, although the generator is idle there (doc/failures.rst, Bias
generator fingers that set the CPU time).

Topology and sizes
------------------

*Current.* The trim step I * R_unit must hold between 15 and 30 mV at every corner. A beta
multiplier alone gives a PTAT current, whose step falls at slow and rises at fast. The output
current is therefore the sum of two parts, and each one times an rppd ratio gives a voltage that
does not depend on the sheet resistance:

- I_P from a beta multiplier: xmn1 (one finger) and xmn2 (eight fingers) of sg13_lv_nmos at
  L = 0.13 um and 10 um a finger, in weak inversion, with R_ref (three bars of ``lref``, 35 kohm)
  under xmn2 and a 1:1 PMOS mirror (L = 2 um, 4 um fingers). I_P is about 2.4 uA at tt. The 10 um
  finger gives xmn1 1.3 um2 of gate for matching. At L = 0.13 um the threshold is about 0.1 V
  higher than at L = 0.5 um, so the pair leaks less with the loop off.
- I_C = Vgs(xmc)/R_c: a copy of I_P runs through the stack xms (L = 1 um) + xmc (four fingers of
  2 um at L = 0.13 um, as in the cells). The follower xmd is matched to xms and copies Vgs(xmc)
  onto R_c (four bars of ``lc``, 99 kohm). I_C is about 3.6 uA at tt. It falls with temperature
  and with a lower threshold.

The mix (``lref`` against ``lc``) sets how VB(1000) moves from slow to fast. It is chosen so that
code 1000 sits as far above the best bias at slow as at fast. The mean step is then 0.94 times its
tt value at slow and 1.05 times at fast.

*Output.* I = I_P + I_C, about 6 uA at tt, flows from xmp3 + xmp6 into the replica xmr
(sg13_lv_nmos, diode-connected, 16 fingers of 2 um at L = 0.13 um). The replica has the cells'
finger width, 2 um, so that its narrow-width threshold shift is the cells' own, and 16 fingers are
as many as an end cell has. At about 0.4 uA a finger its Vgs is 0.38 V at tt, which leaves room
under 0.62 V for R_base, and its threshold moves less from slow to fast than that of a replica at
25 nA a finger, which keeps code 1000 near the best bias at all three corners. Under the replica's
source sit R_base (one bar of ``lbase``) and the 8, 4, 2 and 1 unit segments (one unit is a 12 um
rppd bar, about 3.1 kohm), each built from unit bars. Each segment is shorted by an sg13_lv_nmos
switch whose source is the segment's lower node. The LSB sits next to VSS, so no switch source is
more than 7 units (about 0.15 V) above VSS. The switch widths (12, 6, 3 and 3 um) keep R_on/R about
the same for bits 0 to 2; xs3 is as wide as xs2 because its source sits highest. An inverter on each
TRIM pin drives its switch. Two dummy unit bars (xrdl, xrdr) with both heads on VSS close the bar
row. VB carries 1 pF of cap_cmim.

*Moving the centre.* Change ``lbase`` and nothing else. VB(1000) moves by about 1.7 mV per um at
tt and the steps do not change. ``lbase`` = 50.5 um centres code 1000 on the best bias with the LO
on. The row vb_code_1000 of signoff/ossel_bias.toml holds VB(1000) within 40 mV (two codes) of the
best bias at each corner, and its figures are in the README (Drawn blocks).

*Start-up.* A PMOS copy of twice the loop current (xmps) works against an always-on weak sink
(xmns, 0.15/20 um). Their node snb is low only when the loop carries no current. An inverter with
a high threshold (xmjip, xmjin) then drives the injector xmst (1/0.5 um, mirror gate to n1), which
pulls the mirror gate down within a few ns of the zero-current state at every corner and
crossing (a scratch transient of the schematic, not a committed bench). At the operating point snb
sits within 20 mV of VDD and the injector's gate within 0.2 mV of VSS. There is no keeper.

Fingers by device (the ``ng`` of each device in the schematic; the extracted layout of ``signoff
run signoff/ossel_bias.toml`` holds the same 64 MOS devices):

========================  ==========  =================================
device                    fingers     drawn as
========================  ==========  =================================
xmr (replica)             16          2 um fingers, L = 0.13 um
xmn2, xmn1 (1:8 pair)     8, 1        10 um fingers, L = 0.13 um
xmc                       4           2 um fingers, L = 0.13 um
xms, xmd                  2, 2        8 um fingers, L = 1 um
xmp1, xmp2, xmp3, xmp4    2 each      4 um fingers, L = 2 um
xmp5, xmp6                2, 2        8 um fingers, L = 2 um
xmps                      2           8 um fingers, L = 2 um
xs3, xs2, xs1, xs0        1, 1, 1, 2  3, 3, 6 and 2 x 6 um, L = 0.13 um
xmns                      1           0.15 um, L = 20 um
xmjip, xmjin              1 each      1 and 0.15 um, L = 0.13 and 1 um
xmst                      1           1 um, L = 0.5 um
inverters (8 devices)     1 each      1 and 0.5 um, L = 0.13 um
total                     64
========================  ==========  =================================

Layout
------

``make build/layout/ossel_bias.gds`` runs ``layout/ossel_bias.tcl``: 127.0 by 73.2 um, DRC clean,
LVS match (``signoff run signoff/ossel_bias.toml``). Devices
are drawn by the kit's generators into cells named ossel_bias_*. Sources and drains drop on Metal1
to Metal2 tracks, one a net in each channel, and Metal3 risers join the channels.

- Rows from the bottom: the VSS rail with substrate ties; the long bars (R_c, R_ref, R_base) lying
  flat; the ladder's 17 unit bars standing in one row on the left, with the switches above them,
  and the analog NMOS row on the right (replica, 1:8 pair, xmc, xms and xmd); the 25 um VB
  capacitor over the bars at the right; the start-up NMOS and the inverters' NMOS; the PMOS row in
  one n-well; the VDD rail with its well ties.
- The ladder bars run dummy, 8, 4, 2, 1, dummy, joined head to head. Each dummy has both heads on
  VSS, as xrdl and xrdr have in the schematic.
- The 1:8 pair is common-centroid in one row: four fingers of xmn2, xmn1, four fingers of xmn2.
- The pg mirror is interdigitated in two-finger units that share a VDD source: xmp1 xmp2 | xmp3
  xmp4 | xmp4 xmp3 | xmp2 xmp1. The dd mirror likewise: xmp5 xmp6 | xmp6 xmp5. xms and xmd stand
  as xms xmd xmd xms.
- The MIM's bottom plate (Metal5) is on VSS, its top plate on VB.
- xmst is drawn by one line of the script, so tests/faults/no_startup_injector.patch removes it
  from the schematic and the layout alike.
- Pins: VB on Metal3 at the top edge (x 88.6 to 90.6); VDD on Metal2 at the right edge (y 70.6 to
  72.6); TRIM3, TRIM2, TRIM1, TRIM0 on Metal3 at the right edge (y from 47.4, 44.4, 41.4, 38.4,
  each 2 um); VSS on Metal2 at the bottom edge (x 60 to 64).

``layout/ossel_core.tcl`` places and wires the block from its size and ports.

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
  ``signoff sim design/schematic.toml bias_margin --corner tt,slow,fast --samples 0 --schematic``.
- ``bench/bias_vb.sp``: the block alone for ``signoff/ossel_bias.toml``, VB loaded by Rfeed into
  Cbyp as kit rppd and cap_cmim.

The bias and start-up benches load VB with the whole mixer (``ossel_mixer``) with RF and LO at 0 V
through 50 ohm and the IF into 50 ohm, so VB drives Rfeed, Cbyp and the four cells' gates. They
probe nets only, never device parameters. signoff maps hierarchical names in probes onto the
extracted core but not in ``.ic`` and ``.nodeset``, so both benches name the generator's nets as the
extraction does (``xdut.xcore.xbias_pg``) and run on the extracted core only; with ``--schematic``
those names do not exist and the run fails. Every operating point runs with the transient fallback
off (``optran 1 1 1 0 10u 0``; a step size of 0 turns it off and keeps Newton, gmin and source
stepping). A failed operating point, or a mirror gate within 0.2 V of VDD, prints no figure. The
start-up reference comes from a separate operating point that a ``.nodeset`` steers to the running
state.

Figures
-------

Code voltages, steps, supply sensitivity and power come from ``signoff sim signoff/ossel_mixer.toml
bias --corner tt,slow,fast --samples 0`` on the redrawn core with its leads, before its VSS strips
were redrawn (2026-12-23, the bias deck on Sparse, doc/failures.rst). Start-up comes from the
startup bench of the clean-clone CI run of 3216c20 (2026-12-24). Both run on the core extracted with wire resistance. The PMOS margin comes
from ``signoff sim design/schematic.toml bias_margin --corner tt,slow,fast --samples 0
--schematic`` (``make schematic-runs``, 2026-12-23), on the schematic of the present generator.

================================  ========  ========  ========
figure                            tt        slow      fast
================================  ========  ========  ========
power_uw                          22.1      16.0      29.6
vb_0000 (V)                       0.446     0.536     0.350
vb_default, code 1000 (V)         0.616     0.696     0.527
vb_1111 (V)                       0.758     0.829     0.677
step_min_mv                       20.0      18.3      21.0
step_max_mv                       22.1      20.5      23.5
range_mv                          312       292       327
vb_supply_mv_per_v                96        112       82
pmos_margin_mv (code 1111)        294       127       461
settle_zero_us                    3.35      4.10      2.74
settle_ramp_us                    0         0         0
settle_us                         3.35      4.10      2.74
================================  ========  ========  ========

The settling is VB's own time constant into its 1 pF, Rfeed, Cbyp and the gates. The source
resistance at code 1000 is about 43 kohm (38 kohm of ladder and 1/gm of the replica). The best gate
bias at 18 GHz with the LO on is given in doc/design_note.rst (Cell widths). The row vb_code_1000 of
signoff/ossel_bias.toml judges VB(1000) on the generator's own extracted layout against it
(README, Drawn blocks).

Crossings, ``signoff sim design/crossings.toml bias --corner
slow_hot,fast_hot_low,slow_passives_fast,fast_passives_slow --samples 0`` and the same for
``startup``, on the extracted core redrawn with its RF leads (2026-12-23, the bias deck on Sparse):

=========================  ========  ============  ==================  ==================
figure                     slow_hot  fast_hot_low  slow_passives_fast  fast_passives_slow
=========================  ========  ============  ==================  ==================
power_uw                   17.3      22.1          19.4                24.5
vb_0000 (V)                0.456     0.342         0.544               0.340
vb_default, code 1000 (V)  0.623     0.506         0.704               0.516
vb_1111 (V)                0.763     0.644         0.836               0.666
step_min_mv                19.5      19.3          18.2                20.9
step_max_mv                21.8      21.8          20.7                23.1
range_mv                   307       302           292                 325
vb_supply_mv_per_v         116       107           121                 80
settle_us                  4.14      2.80          2.79                4.06
=========================  ========  ============  ==================  ==================

Mismatch of VB(1000), ``signoff sim signoff/ossel_bias.toml vb --corner slow,fast --schematic
--samples 8`` on the schematic of the present generator (2026-12-23): sigma 7.4 mV at slow and
7.2 mV at fast, with offsets from -9.0 to +15.8 mV.

No half-started state was found on the schematic in scratch decks (not committed): a 2 ms supply
ramp with time steps of up to 20 us and a DC sweep of VDD from 0 V both reach the operating point
at tt, slow, fast and the four crossings.

What is not met or not known
----------------------------

- VB follows VDD (vb_supply_mv_per_v above, no cascode), so 0.1 V of supply moves it by about half
  a code. The figure stays printed, and lowering it is not asked for.
- Mismatch of the steps was not run by a committed bench, and the bias bench has not been run with
  ``--samples``.
- The mismatch of VB(1000) was run on the schematic only.

The planted fault tests/faults/no_startup_injector.patch removes xmst from the schematic and the
layout. Without it the loop starts only from the devices' leakage, and bias_startup fails at tt
(30 us) and at slow (no start within 215 us), while at fast the loop starts in 3.4 us (``signoff
sim signoff/ossel_mixer.toml startup --corner tt,slow,fast --samples 0`` in a patched copy). In a
scratch run of the schematic with the pair at L = 0.5 um, the loop without its injector started
in 6.5 us at tt.
