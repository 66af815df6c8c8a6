# Planted faults

Each file here is a deliberate test bug: a patch (for `patch -p1`) that signoff applies to
a throw-away copy of the project, never to the product. Its first lines say what the slip
is and which check must catch it. The `[[fault]]` entries that plant them are in the
configurations named below; signoff's `faults` check reruns the named check on the
patched copy and counts the fault as caught only when an item that passes on the clean
tree fails there.

| patch | configuration | the slip | caught by |
|---|---|---|---|
| layout_s4_secondary_width.patch | signoff/vp_pump_core.toml (build `make gds`) | layout/vp_pump_core.py: stage S4's secondary NMOS pair drawn with S3's size set (30 um in 6 fingers, not 40 um in 8); the GDS still passes DRC | `lvs:vp_pump_core` (XS4/XMNA and XS4/XMNB: W 40 um in the schematic, 30 um in the layout) |
| monitor_feedforward_on_n1.patch | signoff/velvet_pump.toml | netlist/vp_monitor.spice: the 6 fF feed-forward capacitor XCF wired from VOUT to N1 (the net of the line above) instead of to the comparison node Z | `spec:limiter_stability` (bench limiter_step: VOUT peak to peak over the last 20 us, at most 120 mV) |
| osc_rref_short.patch | signoff/velvet_pump.toml | netlist/vp_osc.spice: the reference resistor RREF drawn at l = 960 um (an earlier revision's length), not 1300 um, so the clock runs about 1.3x faster: the model's parameter f moves | `spec:high_range_pin` (bench high_range at tt: input power at most 20 uW) |

The second and third are the circuit faults (the pump core is simulated from its drawn
layout, so a circuit fault there would only break LVS); the third is the one that moves a
figure of the behavioural model.

## Runs that show each catch

- Layout: `signoff run signoff/vp_pump_core.toml -j 1` on the clean tree: SIGNOFF PASS,
  and its `faults` check reports layout_s4_secondary_width caught by
  `lvs:vp_pump_core` (4 s for the fault: the copy, `make gds`, the LVS match).
- monitor_feedforward_on_n1: `signoff run signoff/velvet_pump.toml --only =spec
  --items=limiter_stability -j 1` on a patched scratch copy (extracted core, other blocks
  schematic): 611 / 33.0 / 230 mV at tt / ss_cold / ff_hot (limit 120 mV), the item
  fails; clean tree, run S3: 16.7 / 35.1 / 29.1 mV, met, and `signoff sim
  signoff/velvet_pump.toml limiter_step --corner tt` on the clean tree with these entries:
  16.69 mV. The three runs took 10.6, 9.6 and 11.2 minutes one after another on a shared
  machine.
- osc_rref_short: `signoff run signoff/velvet_pump.toml --only =spec
  --items=high_range_pin -j 1` on a patched scratch copy: 21.99 uW at a 2.08 MHz clock
  (limit 20 uW), the item fails; clean tree, run S3 and `signoff sim
  signoff/velvet_pump.toml high_range --corner tt` with these entries: 18.84 uW at
  1.60 MHz, met. The run took 9.8 minutes (the clean one 6.5).

The whole `faults` check of signoff/velvet_pump.toml reruns these two rows in copies
during a whole sign-off run (four of eight cores each); that whole check has not been run yet.

A first cut of the oscillator fault drew RREF at l = 130 um (a dropped digit): an
oscillator block run gave 10.8 MHz at 0.50 V tt, and the high_range run on the patched
copy had not finished after 17 minutes, so it was stopped and the slip replaced by the
milder one above.
