Model note
==========

The behavioural model (model/ossel_mixer.va, described in model/README.rst) is fitted in every
sign-off run by the model bench (bench/model.py), at each corner, from transistor transients of the
whole mixer on the flat extraction of the core. No model card is committed. The figures in the
tables below come from the clean-clone CI run of commit 3216c20 (``bash .ci/run``,
2026-12-24; the core extracted with wire resistance, its leads counted), read from
``build/signoff/ossel_mixer/spec/model/CORNER/command.log``. The grids of the section on lean fits
come from ``make fits`` on the earlier core extracted for capacitance only, and were not run again.

The fit
-------

The bias axis runs from 100 mV below code 0000 to 100 mV above code 1111, with the code voltages
taken from operating points of the whole mixer at that corner. Five equally spaced points of the
axis, VB forced at the core's VB net, RF at -33 dBm and LO at RF - 1 GHz and 4 dBm, at 6, 12, 18,
24 and 30 GHz: 25 transients a corner, 7 ns long at 6 and 12 GHz and 6 ns from 18 GHz up, with a
largest step of 2 ps at 6 GHz, 1.5 ps at 12 GHz and 1 ps from 18 GHz up (doc/design_note.rst,
simulation tolerances). Each is
read over its last IF period once the period before agrees within 0.1 dB. The loss at each
frequency is the quartic in VB through its five points, and the model interpolates the coefficients
linearly in frequency. VB is held to the axis, so the quartic is never extrapolated.

.. list-table:: 18 GHz points of the fit (dB)
   :header-rows: 1

   * - Corner
     - Axis (V)
     - Point 0
     - Point 1
     - Point 2
     - Point 3
     - Point 4
   * - tt
     - 0.346 to 0.858
     - 13.43
     - 10.40
     - 8.68
     - 11.59
     - 18.09
   * - slow
     - 0.436 to 0.929
     - 13.11
     - 9.93
     - 8.22
     - 11.35
     - 17.82
   * - fast
     - 0.250 to 0.777
     - 13.74
     - 10.79
     - 9.23
     - 12.09
     - 18.45

The loss rises faster above the best bias than below it. At slow it is 1.71 dB above the centre
point's loss 123 mV below it and 3.12 dB above 123 mV above it, and 4.89 and 9.60 dB at 246 mV. The
plan's first fit, a least-squares quadratic in VB, cannot follow that: at 18 GHz its largest
residual is 0.64 to 0.70 dB (``fit_residual_18g_db``, printed for this record). The quartic goes
through the points, so it has no residual there, and the checks below judge it between them.

Lean fits
---------

A fit through fewer points would save transients in every CI run, so the whole grids were run once
on the core of the time, extracted for capacitance only, and every leaner fit was judged on them
(``make fits``, 2026-12-23). None holds, and the benches keep the whole grids. The grids were not
run again on the core with wire resistance and leads, whose loss curves have the same shape (the
18 GHz points above lie 0.19 to 0.43 dB higher than on that core).

*Other frequencies.* ``signoff sim design/fits.toml grid --corner tt,slow,fast --samples 0`` runs
the 25 points at each corner and prints the error at the points that each leaner fit leaves out,
the worst over 6, 12, 24 and 30 GHz:

.. list-table:: Worst error at the left-out points, 6, 12, 24 and 30 GHz (dB)
   :header-rows: 1

   * - Fit at each of the other frequencies
     - Points (best choice)
     - tt
     - slow
     - fast
   * - 18 GHz quartic moved in level and tilt
     - 1, 3
     - 1.54
     - 1.46
     - 1.54
   * - 18 GHz quartic plus a quadratic
     - 0, 2, 4
     - 0.75
     - 0.69
     - 0.72
   * - 18 GHz quartic plus a cubic
     - 0, 1, 3, 4
     - 0.92
     - 0.90
     - 0.89
   * - own quadratic
     - 0, 3, 4
     - 1.38
     - 1.05
     - 1.27
   * - own cubic
     - 0, 1, 3, 4
     - 1.63
     - 1.70
     - 1.53

The loss curve changes shape with frequency (at tt its bottom point lies 0.84 dB lower at 6 GHz than
at 18 GHz, and its highest point 13.0 dB above the bottom against 9.3 dB), so neither the 18 GHz
shape nor a lower-order curve carries over. Each frequency keeps its own five points.

*Power sweep.* ``signoff sim design/fits.toml sweep --corner tt,slow,fast --samples 0`` runs the
18 GHz sweep at code 1000 at ten powers from -30 to +3 dBm and fits the limiter and reads the
transistor P1dB on all ten, on eight and on five of them. It was last run with the cubic, on the
capacitance-only core, and has not been run since the limiter and the bracketing points replaced it
(Compression; doc/failures.rst, Cubic compression reached 1 dB too late).

*Trim.* The trim reads each sample's curve only near its bottom, so the trim bench fits the
quadratic through three transistor points at the voltages of codes 0100, 1000 and 1100 of that
sample, and the model holds VB to that range. A best bias within 10 mV of either end gives no value,
so a sample whose best bias lies more than about three codes from 1000, or beyond the code range,
fails the trim row. The row's own description in the locked limits, a model fitted 100 mV beyond
the code range, is that of the model bench's axis. Across the whole axis no fit through fewer than five
points holds: ``signoff sim design/fits.toml trimgrid --corner slow,fast`` (the capacitance-only
core) found that a cubic through four of the five axis points moves the pick on 4 to 16 of the 16
samples, and the one that moves it least misses the bottom point by 0.47 to 0.90 dB. The three
points around the default code were compared with the five-point fit of the clean-clone CI run of
df88217 (the same core) by ``signoff sim signoff/ossel_mixer.toml trim --corner slow,fast`` on
commit ce549a2:

.. list-table::
   :header-rows: 1

   * - Figure over the 16 samples
     - Five points across the axis (df88217)
     - Three points, codes 0100, 1000, 1100 (ce549a2)
   * - Largest error after trim (dB)
     - 0.0160 (slow sample 4)
     - 0.0186 (slow sample 7)
   * - Largest change of one sample's error after trim (dB)
     -
     - 0.0135 (fast sample 1)
   * - Samples picking 0111 (the rest 0110)
     - 13
     - 16
   * - Largest error before trim (dB)
     - 0.230 (slow sample 7)
     - 0.180 (slow sample 7)
   * - Best bias (V), slow / fast
     - 0.669 to 0.670 / 0.500 to 0.501
     - 0.672 to 0.675 / 0.503 to 0.505
   * - Transients a sample
     - 5
     - 3

The picks moved on slow samples 2 and 7 and fast sample 7, whose error after trim is at most
0.019 dB with either fit.

Agreement with the transistors
------------------------------

The row model_agreement (at most 1 dB) takes the worst of three transistor transients at 18 GHz at
biases that the fit never used: the best bias of the fitted quartic, and two codes (the mean step
of the corner's code voltages) below and above it, so the check sits on both slopes as well as on
the bottom. A bias within 5 mV of a fitted point would be moved off it. The compiled model runs in
ngspice at the same biases and the same tone measurement reads both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Biases (V)
     - Transistors (dB)
     - Model (dB)
     - Error (dB)
     - cl18_error_db (dB)
   * - tt
     - 0.550 / 0.592 / 0.633
     - 9.03 / 8.70 / 8.82
     - 8.91 / 8.67 / 8.93
     - 0.11 / 0.03 / 0.11
     - 0.11
   * - slow
     - 0.630 / 0.669 / 0.708
     - 8.56 / 8.24 / 8.36
     - 8.45 / 8.20 / 8.46
     - 0.11 / 0.04 / 0.10
     - 0.11
   * - fast
     - 0.457 / 0.500 / 0.544
     - 9.56 / 9.24 / 9.37
     - 9.45 / 9.21 / 9.47
     - 0.11 / 0.04 / 0.10
     - 0.11

One more pair at 21 GHz, a frequency that the fit never used, at the best bias, is printed
(``cl21_error_db``). No row gates it: it shows how well the linear interpolation in frequency
holds between two fit frequencies. It came to 0.07, 0.09 and 0.04 dB at tt, slow and fast.

Compression
-----------

The model compresses the RF pin voltage through a limiter of the Rapp form (model/README.rst),
whose saturation voltage and smoothness are fitted to a transistor sweep of RF power at 18 GHz at
code 1000, with the bias generator running. The sweep's small-signal reference is -30 dBm, since a
point 10 dB below P1dB is already compressed by 0.12 to 0.13 dB (the fitted model at tt, slow and
fast). Four coarse points (-30, -6, -3 and 0 dBm) give a first fit, whose P1dB is the estimate; two
more transistor points 0.4 dB either side of it must then bracket the 1 dB rise, and the
transistors' P1dB is read linearly between them (``p1db_transistor_dbm``). A pair that does not
bracket it is followed by a second pair about a new estimate, and a sweep that still has no bracket
prints no P1dB, which leaves both compression rows without a value. The limiter is fitted to every
point that has risen by at most 3 dB. The model then runs at each transistor power, on a 1 dB grid
from -30 to +3 dBm and 0.1 dB either side of its own P1dB, and its P1dB (``p1db_in_dbm``) is read
from those runs by the same reader.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bracket (dBm)
     - P1dB, transistors (dBm)
     - P1dB, model (dBm)
     - Difference (dB)
     - vsat (V)
     - Smoothness
   * - tt
     - -4.72 / -3.92
     - -4.32
     - -4.30
     - 0.020
     - 0.342
     - 0.958
   * - slow
     - -5.29 / -4.49
     - -4.88
     - -4.87
     - 0.015
     - 0.332
     - 0.932
   * - fast
     - -4.26 / -3.46
     - -3.88
     - -3.85
     - 0.023
     - 0.354
     - 0.972

The model's loss rise meets the transistor points within 0.01 dB at every corner up to 0 dBm, where
the transistors have compressed by 2.1 to 2.4 dB. The project row compression_model holds the
difference of the two P1dB to at most 0.3 dB. The stretch row compression (the model's P1dB at
least -3 dBm) is missed at every corner, by 0.85 to 1.87 dB, and stands in signoff/pending. The
reader is tested on a Rapp law with a known P1dB, on points given in either order and on a sweep
that never compresses 1 dB (tests/test_model.py).

Limits of the model
-------------------

It holds at 4 dBm of LO only (the LO is normalised linearly), has ideal 50 ohm ports (no
reflection, no isolation), no noise and no memory, and its bias input is held to the fitted axis.
The trim bench fits its own 18 GHz model in each run (three transients a mismatch sample), as the
benches share no results.
