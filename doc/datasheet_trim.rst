.. placeholder until doc/datasheet.py writes this file from a sign-off run with the trim and trimmed benches

The trim tables are not made yet: the sign-off run of 2026-12-22 had no trim or trimmed bench.
