# Test inputs written for the project

Small ngspice `wrdata`-style tables (header line, then rows; time first) that the
tests of `tools/pce.py` and `tools/trim.py` feed in where an input must be refused:

| file | what is wrong with it |
|---|---|
| pce_garbled.dat | a field that is not a number |
| pce_short_row.dat | a row with one field missing |
| pce_no_clock.dat | the clock column is missing |

The known-answer signals are built by the tests themselves (tests/signals.py).
