# Review table

Each finding of the plan's design review (held on the plan before any circuit existed) and
of the second review of the plan, with the test or run that answers it and its figure.
"schematic" marks figures from the transistor schematics with estimated wire loads;
nothing here is from an extracted layout yet (the pump core is not drawn yet) and nothing
from the model (not built yet). A run named `sim BENCH C` is
`signoff sim signoff/velvet_pump.toml BENCH --corner C`; a run named `signoff run` is the
whole sign-off run that made the README's results table.

REVIEW_TABLE
