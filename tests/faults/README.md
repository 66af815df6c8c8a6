# Planted faults

Each file here is a deliberate test bug: a patch (for `patch -p1`) that signoff applies to
a throw-away copy of the project, never to the product. Its first lines say what the slip
is and which check must catch it. The `[[fault]]` entries that plant them are in the
configurations named below; signoff's `faults` check reruns the named check on the
patched copy and counts the fault as caught only when an item that passes on the clean
tree fails there.

| patch | configuration | the slip | caught by |
|---|---|---|---|
| layout_s4_secondary_width.patch | signoff/vp_pump_core.toml (build `make gds`) | layout/vp_pump_core.py: stage S4's secondary NMOS pair drawn with S3's size set (60 um in 12 fingers, not 80 um in 16); the GDS still passes DRC | `lvs:vp_pump_core` (XS4/XMNA and XS4/XMNB: W 80 um in the schematic, 60 um in the layout) |
| monitor_feedforward_on_n1.patch | signoff/velvet_pump.toml | netlist/vp_monitor.spice: the 6 fF feed-forward capacitor XCF wired from VOUT to N1 (the net of the line above) instead of to the comparison node Z | `spec:limiter_stability` (bench limiter_step: VOUT peak to peak over the last 20 us, at most 120 mV) |
| osc_rref_short.patch | signoff/velvet_pump.toml | netlist/vp_osc.spice: the reference resistor RREF drawn at l = 960 um (an earlier revision's length), not 1300 um, so the clock runs about 1.3x faster: the model's parameter f moves | `spec:high_range_pin` (bench high_range at tt: input power at most 20 uW) |

The second and third are the circuit faults (the pump core is simulated from its drawn
layout, so a circuit fault there would only break LVS); the third is the one that moves a
figure of the behavioural model.
