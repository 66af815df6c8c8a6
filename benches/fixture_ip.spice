* Bench fixture, .included by every whole-IP bench: the IP fed from the bench's
* open-circuit source node vsrc through 1 kohm (the rectifier's output resistance),
* VOUT loaded with the 100 pF storage capacitor. The bench adds its source, load,
* RANGE and TRIM straps. Both elements model the outside world as the specification
* defines it (exactly 1 kohm and 100 pF), so they are ideal, not kit devices.
.include netlist/velvet_pump.spice
Rsrc  vsrc vinp 1k
Xvp   vinp vout 0 range trim3 trim2 trim1 trim0 velvet_pump
Cload vout 0 100p
