Production trim of the gate bias
================================

The 4-bit code on TRIM3..TRIM0 sets the gate bias VB of the mixing cells. A higher code gives a
higher VB by one step of the bias generator's ladder (doc/bias.rst), and 1000 is the default. Trim
picks, for each part, the code of least conversion loss at 18 GHz. The procedure is
``ossel/trim.py``, and a tester and the sign-off bench run the same code.

Set-up
------

- RF: an 18 GHz tone at -33 dBm available power (``TRIM_RF_DBM``), more than 28 dB below the
  input 1 dB compression point (doc/datasheet.rst, Ports).
- LO: 17 GHz at 4 dBm.
- IF: into 50 ohm, read at 1 GHz by a power meter, or captured by a digitiser.
- VDD at the level the part will run at, since VB follows the supply (doc/bias.rst, Figures).

Procedure
---------

1. Step TRIM3..TRIM0 through 0000, 0001, ... 1111. Every code is stepped once.
2. At each code, once VB has settled, read the IF power in dBm, or capture the IF waveform.
3. Measure. A capture is measured with the project's tone measurement (``ossel.tone``) over its
   last whole 1 GHz period. Every tone of the mixer is a multiple of 1 GHz, so one period holds
   whole cycles of the 17 GHz LO leftover and the other products, and they cancel. The period
   before must give the same IF amplitude within 0.1 dB, or the capture is refused as not
   settled. A capture must sample every tone it holds finely enough (the tests use about 16
   points per 35 GHz cycle), or pass through a low-pass that removes the LO leftovers first.
4. Loss at each code = RF available power - IF power, in dB.
5. Pick the code with the least loss. If two or more codes tie exactly, the one nearest 1000 wins,
   then the lower of two equally near (``ossel.pick.best_code``). So the pick does not depend on
   the order in which the codes were stepped.
6. Blow the fuses or store the code, as TRIM3..TRIM0 (``result.bits``).

In Python, with ``read_if(code)`` the tester's own routine that sets the code and returns a
reading in dBm, a ``(time, v_if)`` capture or the path of a rawfile::

    from ossel.trim import trim
    result = trim(read_if)          # steps 0 to 15, measures, picks
    result.code, result.bits, result.loss_db, result.losses

What it refuses
---------------

Each of these raises ``TrimError``, naming the code, file or value involved. The part is not
trimmed:

- a code list that misses a code or repeats one, or a code outside 0 to 15 (checked before the
  first step);
- a capture that has not settled, or has fewer than two whole IF periods, or no 1 GHz tone;
- a reading that is NaN or infinite, or a record that is neither a number, a capture nor a rawfile;
- a rawfile that is missing, truncated or garbled, or lacks the IF vector.

The sign-off bench
------------------

The trim bench of the sign-off (bench/trim.py) uses this module with the Verilog-A model as its
source. At slow and fast, for each mismatch sample, it takes the 16 code voltages from DC runs of
the core on transistors, and fits the model's 18 GHz loss from five transistor transients over the
axis (doc/model_note.rst). ``check_rising`` requires them to rise strictly, since a failed
operating point leaves the previous voltage, which reads as a flat step. The source runs the model
in ngspice with VB at each code's voltage and returns its rawfile, and ``trim`` picks the code.
``best_bias`` finds the best continuous VB on the model's fitted bias axis. It runs a 5 mV grid,
then a golden-section search to 0.1 mV: 104 grid runs and about 11 search runs for an axis of
0.515 V. Its ``loss_at`` is the same model run and read by the same ``loss_db``. So both sides of
``trim_error`` (loss at the picked code less loss at the best bias) are the same quantity. A fit on
one side only would put the fit's own offset into the error. When the best bias lies within 10 mV
of either end of the axis, the bench prints no value, because the loss may go on falling past the
axis, beyond the code range's reach.

What was run
------------

``python3 -m pytest -q tests/test_trim.py`` ran synthetic captures with known IF power (unevenly
sampled, with 17 and 35 GHz leftovers and a DC offset), ngspice rawfiles of a resistive IF-like
deck (no kit models), broken rawfiles, and loss curves whose pick, best bias and error are worked
out by hand in the tests. No part has been trimmed with it. Every ``signoff run
signoff/ossel_mixer.toml`` trims the model for each of eight mismatch samples at slow and at fast,
and the datasheet (doc/datasheet.rst, Trim) lists each sample's code, error after trim and error at
code 1000 from the sign-off run that it names.
