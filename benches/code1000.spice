* TRIM code 1000 (the design centre, an untrimmed part's code): a 1 tied to VOUT and
* a 0 to GND, each through 10 kohm, as the architecture's pin rules say.
Rtrim3 trim3 vout 10k
Rtrim2 trim2 0 10k
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k
