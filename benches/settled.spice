* A settled state near the rail for the benches whose rows ask for a settled figure, not a
* start-up (low_range, limiter_step, the trim script): initial conditions for VOUT and
* the pump core's stage nodes, held during the operating point (VIN is then 0 V and both
* clocks are low) and released at t = 0. Parameters: vdd (the open-circuit VIN), vset
* (VOUT's start), nch (1: series, one chain of four stages; 2: parallel, two chains of
* two). Each stage lifts its input by s = (vset - vdd) / (4 / nch) in the ideal Dickson
* ladder: the pumped node of stage k sits at its input level (both clocks low) and its
* output one step above. The pump then moves every node to its own settled level.
.param sstep = {(vset - vdd) * nch / 4}
.ic v(vout)={vset}
.ic v(xvp.xcore.x1a)={vdd} v(xvp.xcore.x1b)={vdd}
.ic v(xvp.xcore.o1a)={vdd + sstep} v(xvp.xcore.o1b)={vdd + sstep}
.ic v(xvp.xcore.x2a)={vdd + sstep} v(xvp.xcore.x2b)={vdd + sstep}
.ic v(xvp.xcore.s2oa)={vdd + 2 * sstep} v(xvp.xcore.s2ob)={vdd + 2 * sstep}
.ic v(xvp.xcore.s3ia)={nch > 1.5 ? vdd : vdd + 2 * sstep} v(xvp.xcore.s3ib)={nch > 1.5 ? vdd : vdd + 2 * sstep}
.ic v(xvp.xcore.x3a)={nch > 1.5 ? vdd : vdd + 2 * sstep} v(xvp.xcore.x3b)={nch > 1.5 ? vdd : vdd + 2 * sstep}
.ic v(xvp.xcore.o3a)={nch > 1.5 ? vdd + sstep : vdd + 3 * sstep} v(xvp.xcore.o3b)={nch > 1.5 ? vdd + sstep : vdd + 3 * sstep}
.ic v(xvp.xcore.x4a)={nch > 1.5 ? vdd + sstep : vdd + 3 * sstep} v(xvp.xcore.x4b)={nch > 1.5 ? vdd + sstep : vdd + 3 * sstep}
.ic v(xvp.xcore.o4a)={vset} v(xvp.xcore.o4b)={vset}
.ic v(xvp.xcore.auxa)={vset} v(xvp.xcore.auxb)={vset}
