Design failures
===============

Each failure met while building the first cut, with its cause and fix.

Coil resistance undefined
   The coil model would not load: ``pi`` is not defined inside a subcircuit's parameter
   expressions in ngspice 45. The constants are written out as numbers (6.2832e9 for 2 pi times
   1 GHz).

rppd taken as a node
   An rppd written with two terminals made ngspice read the model name as the third node and stop
   with "unknown subckt". rppd has a third terminal for the substrate, tied to VSS everywhere.

Rawfile names in loops
   ``write conversion_$rf.raw`` inside a ``foreach`` made ngspice look up a variable called
   ``rf.raw`` and write nothing. The benches write rawfiles with no extension
   (``write conversion_$rf``).

Leak measurement judged against itself
   The IF power in the LO source sits 35 to 45 dB below the IF port, and its own drift between two
   windows reached 3 dB at some corners, so a settling check relative to itself failed the
   conversion bench. Small leaks are now judged against the IF port's amplitude: the change
   between windows must stay 40 dB below the IF.

Gate bias off centre
   The first bias generator put code 1000 at 0.50 V, against a best bias with the LO on of about
   0.62 V at tt, 0.69 V at slow and 0.52 V at fast. At the fast corner a fixed 0.66 V gate bias
   gave 12.3 dB at 18 GHz and 13.0 dB at 30 GHz. R_base was lengthened from 32.4 to 120 um, which
   puts code 1000 at 0.618 V at tt, 0.729 V at slow and 0.500 V at fast, and every conversion row
   met with margin.

Start-up fallback setting
   ``optran 0 0 0`` also switches off Newton, gmin and source stepping, so every operating point
   fell through to the transient fallback. The benches use ``optran 1 1 1 0 10u 0``, where a step
   size of 0 is what turns the fallback off.

Start-up from leakage
   Without a keeper the beta multiplier started from the models' sub-threshold leakage (4 us at
   fast), so removing the start-up device would not have failed the start-up row. A weak keeper
   now holds the loop off until the injector acts. A single inverter driving both keeper and
   injector locked up half-started at 0.38 V on a coarse ramp; two inverters with skewed
   thresholds removed that state.

Reference operating point landing on the off state
   With the start-up device removed, the start-up bench's separate operating point found the
   zero-current state, and a stuck generator looked settled. The operating point is steered to the
   running state by ``.nodeset``.

LO absorbed by the first cells
   At the bias that gives the lowest loss the cells conduct at zero drain voltage, so the first
   two take most of the LO above 17 GHz and the last drains swing 0.07 to 0.16 V. The LO return
   loss misses -7 dB at slow. Conversion loss still meets every row with 3 dB of margin. Not fixed
   yet; the open item lo_return_loss keeps it.
