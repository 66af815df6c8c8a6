# Test inputs written for the project

Small ngspice `wrdata`-style tables (header line, then rows; time first) that the
tests of `tools/pce.py` and `tools/trim.py` feed in where an input must be refused:

| file | what is wrong with it |
|---|---|
| pce_garbled.dat | a field that is not a number |
| pce_short_row.dat | a row with one field missing |
| pce_no_clock.dat | the clock column is missing |

Inputs of the model's tests (`tools/model.py`, `model/velvet_pump.sv`):

| file | what it is |
|---|---|
| model_core.spice | a flat two-stage core with known capacitors and devices: the stage nodes, N and alpha have a known answer |
| model_core_hier.spice | a core with a stage subcircuit inside (the schematic's form): refused |
| model_core_garbled.spice | a capacitor width that is not a number: refused |
| model_params_ok.txt | model parameters with N = 4, no stray, load, drop or source resistance: VOUT = 5 VIN |
| model_params_garbled.txt | a parameter value that is not a number: the model stops |
| model_params_missing.txt | alpha is missing: the model stops |

The known-answer signals are built by the tests themselves (tests/signals.py).

Inputs of `tools/sweeps.py`'s tests (tests/test_sweeps.py), typed by hand, not results:

| file | what it is |
|---|---|
| sweep_params_test.txt | a model parameter file with round values and a known answer (no stray, no drops) |
| sweep_params_garbled.txt | the same with a value that is not a number |
| sweep_params_missing.txt | the same with v_lim_v missing |
| trim_search_garbled.dat | a trim search table with a field that is not a number |
