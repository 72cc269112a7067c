* tolerances of the rf transients whose every figure was held against the tight setting
* (doc/design_note.rst, simulation tolerances); the conversion, bias, start-up, stress and noise
* decks keep the configuration's reltol of 1e-4
.options reltol=3e-4
