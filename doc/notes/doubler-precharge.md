# Top plates below VSS at wake-up

At PD release the top plates are not charged. Until EN the plate over a high bottom plate settles near 1 V and the
other near 0.5 V, and the first fired decisions after EN pull the plates whose bottom plate falls below VSS. On the
first cut that reached -0.51 V at tt, and with the 1 ns plate edges about -0.2 V. After the fine output PMOS was
widened (doc/notes/doubler-plate-peak.md) the fine top plates reached -0.356 V at ff_hot (top bench, run
d11-top-ff_hot), forward-biasing the cross-coupled NMOS drain junctions at every wake-up.

Each top plate now has a diode-connected HV NMOS from VDDA (MPRFA, MPRFB 2 um, MPRCA, MPRCB 4 um, all 0.45 um long),
which charges the plate to about VDDA less a threshold before EN. It is off once the plate is above that, so in
regulation it adds only its source junction to the plate and no current. A scratch run of the top bench to 1.3 us at
ff_hot compared three widths of the fine device, with the coarse one at twice the width.

| Fine, coarse width | Lowest top plate after PD release (V) |
|---|---|
| none | -0.356 |
| 1 um, 2 um | 0.272 |
| 2 um, 4 um | 0.428 |
| 4 um, 8 um | 0.520 |

With the 2 and 4 um devices the top plates stay above 0.35 V from PD release on at every corner, and the bottom plates
above -0.1 V (top bench, runs d10-top-tt, d10-top-ss_cold and d10-top-ff_hot, the doubler as extracted). VBOOST
still starts near 0.2 V at EN, because with both plates of a pair at the same voltage the output PMOS stays off.

The runs named here are `signoff sim signoff/benlift.toml BENCH --corner CORNER --samples 0 --out build/runs/NAME`.
Those named d11 ran on the working tree with the wider PMOS alone, before the precharge, and those named d10 at
commit 37528cc, which has both.
