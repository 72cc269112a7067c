Model note
==========

The behavioural model (model/ossel_mixer.va, described in model/README.rst) is fitted in every
sign-off run by the model bench (bench/model.py), at each corner, from transistor transients of the
whole mixer on the flat extraction of the core. Every figure below comes from
``signoff run signoff/ossel_mixer.toml`` on 2026-12-22 (in the working tree, and again in the clean-clone CI
run, which printed the same figures), read from ``build/signoff/ossel_mixer/spec/model/CORNER/command.log``.

The fit
-------

The bias axis runs from 100 mV below code 0000 to 100 mV above code 1111, with the code voltages
taken from operating points of the whole mixer at that corner. Five equally spaced points of the
axis, VB forced at the core's VB net, RF at -33 dBm and LO at RF - 1 GHz and 4 dBm, at 6, 12, 18,
24 and 30 GHz: 25 transients of 7 ns a corner. The loss at each frequency is the quartic in VB
through its five points, and the model interpolates the coefficients linearly in frequency. VB is
held to the axis, so the quartic is never extrapolated.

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
     - 0.342 to 0.866
     - 13.34
     - 10.24
     - 8.41
     - 11.44
     - 18.21
   * - slow
     - 0.456 to 0.971
     - 12.53
     - 9.15
     - 8.09
     - 12.80
     - 19.76
   * - fast
     - 0.225 to 0.750
     - 13.99
     - 11.17
     - 9.05
     - 10.69
     - 16.77

The loss rises about four times faster above the best bias than below it (at slow, 1.1 dB 129 mV
below the best point and 4.7 dB 129 mV above it). The plan's fit, a least-squares quadratic in VB,
cannot follow that: its largest residual is 0.50 to 1.43 dB over the five frequencies and three
corners (``fit_residual_*`` in the same logs, printed for this record), its minimum lies 38 mV (slow)
to 55 mV (tt) below the best bias that the bias generator's configuration finds on transistors
(doc/bias.rst), and the trim on it picked codes one to two steps lower than on the quartic
(by-hand runs of the trim and trimmed benches at slow and tt on the same extraction). The
quartic goes through the points, so it has no residual there; the check below judges it between
them.

Agreement with the transistors
------------------------------

One more transistor transient at 18 GHz at a bias half-way between the two fitted points that
straddle code 1000's voltage, and the compiled model run in ngspice at the same bias, read by the
same tone measurement (row model_agreement, at most 1 dB):

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias (V)
     - Transistors (dB)
     - Model (dB)
     - Error (dB)
   * - tt
     - 0.670
     - 9.09
     - 9.27
     - 0.19
   * - slow
     - 0.778
     - 9.74
     - 9.78
     - 0.04
   * - fast
     - 0.553
     - 9.18
     - 9.30
     - 0.12

With the quadratic of the plan, the same check at tt gave 0.71 dB (model 9.80 dB), from a run of
the bench by hand on the same extraction.

Compression
-----------

Eight transistor transients at 18 GHz, code 1000 (the bias generator running), RF from -30 to
+3 dBm. The cubic c3 is fitted to the rise of loss at the points compressed by 0.1 to 3 dB, and the
model is then run from -30 to +3 dBm in 1 dB steps; beyond the fitted range the cubic folds back
(its loss peaks near +6 dBm) and is not used.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loss at -30 / 0 / +3 dBm, transistors (dB)
     - c3 (1/V^2)
     - P1dB, transistors (dBm)
     - P1dB, model (dBm)
   * - tt
     - 8.43 / 10.65 / 11.92
     - 3.18
     - -4.44
     - -3.44
   * - slow
     - 8.32 / 10.73 / 11.99
     - 3.48
     - -5.25
     - -3.81
   * - fast
     - 8.99 / 10.83 / 12.05
     - 2.64
     - -3.20
     - -2.63

The transistors start to compress earlier and more gently than a cubic does: the fitted cubic
meets the points at 1 to 3 dB of compression, but reaches 1 dB 0.6 to 1.4 dB of input power later
than the transistors. The stretch row compression (model P1dB at least -3 dBm) is met at fast only;
the transistors' own P1dB is lower still at tt and slow. Both stand in signoff/pending.

Limits of the model
-------------------

It holds at 4 dBm of LO only (the LO is normalised linearly), has ideal 50 ohm ports (no
reflection, no isolation), no noise and no memory, and its bias input is held to the fitted axis.
The trim bench fits its own 18 GHz model in each run (five transients a mismatch sample), as the
benches share no results.
