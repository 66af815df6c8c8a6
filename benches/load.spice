* The tag's load on VOUT, as a current sink of the stated value (parameter iload) that
* stops at 0 V, as any real load does: an ideal current source would drive VOUT negative
* from cold. Outside the IP; included by the benches that state a load.
Bload vout 0 I = {iload} * tanh(max(v(vout), 0) / 0.02)
