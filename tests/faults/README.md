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
| monitor_trim3_switch_on_trim0.patch | signoff/velvet_pump.toml | netlist/vp_monitor.spice: the switch of trim bit 3 (XR4) gated by TRIM0, as if bit 0's line had been copied and its gate not edited: at code 1000 the trip falls below 1.00 V | `spec:monitor_iq` (bench monitor_iq, 70 C, at most 100 nA) |
| osc_rref_short.patch | signoff/velvet_pump.toml | netlist/vp_osc.spice: the reference resistor RREF drawn at l = 960 um (an earlier revision's length), not 1300 um, so the clock runs about 1.3x faster: the model's parameter f moves | `spec:high_range_pin` (bench high_range at tt: input power at most 20 uW) |

The second and third are the circuit faults (the pump core is simulated from its drawn
layout, so a circuit fault there would only break LVS); the third is the one that moves a
figure of the behavioural model.

## Runs that show each catch

- Layout: `signoff run signoff/vp_pump_core.toml -j 1` on the clean tree: SIGNOFF PASS,
  and its `faults` check reports layout_s4_secondary_width caught by
  `lvs:vp_pump_core` (4 s for the fault: the copy, `make gds`, the LVS match).
- monitor_trim3_switch_on_trim0: `signoff sim signoff/velvet_pump.toml monitor_iq` on a
  patched scratch copy: 112,636 nA at tt and 534.8 nA at ff_hot (limit 100 nA), against
  4.4 / 15.9 nA on the clean tree (run S8); ss_cold misses on the clean tree too (pending),
  so it cannot catch there. It replaces monitor_feedforward_on_n1 (the feed-forward
  capacitor on N1), which the switched-body core's stronger pump no longer let
  limiter_stability catch: in run S8's faults check the patched copy's ring stayed within
  120 mV at tt and ff_hot, and its ss_cold run stopped on the simulator's time step.
- osc_rref_short: `signoff run signoff/velvet_pump.toml --only =spec
  --items=high_range_pin -j 1` on a patched scratch copy: 21.99 uW at a 2.08 MHz clock
  (limit 20 uW), the item fails; clean tree, run S3 and `signoff sim
  signoff/velvet_pump.toml high_range --corner tt` with these entries: 18.84 uW at
  1.60 MHz, met. The run took 9.8 minutes (the clean one 6.5).

The whole `faults` check of signoff/velvet_pump.toml reruns these two rows in copies
during a whole sign-off run. In run S8 (the clean-clone .ci/run of this landing) it caught
osc_rref_short and not the earlier monitor fault (above); the replacement was shown on a
patched copy with `signoff run signoff/velvet_pump.toml --only =spec --items=monitor_iq
-j 3` (the row fails at every corner: 112,636 nA at tt); a faults check run alone
(`--only faults`) reruns the whole spec on the clean tree first and was stopped for time,
so the whole faults check with this patch has not been run yet.

A first cut of the oscillator fault drew RREF at l = 130 um (a dropped digit): an
oscillator block run gave 10.8 MHz at 0.50 V tt, and the high_range run on the patched
copy had not finished after 17 minutes, so it was stopped and the slip replaced by the
milder one above.
