# Top plates below VSS at wake-up

At PD release the top plates are not charged. Until EN the plate over a high bottom plate settles near 1 V and the
other near 0.5 V, and the first fired decisions after EN pull the plates whose bottom plate falls below VSS. On the
first cut that reached -0.51 V at tt, and with the 1 ns plate edges about -0.2 V. After the fine output PMOS was
widened (doc/notes/doubler-plate-peak.md) the fine top plates reached -0.356 V at ff_hot (top bench, run
d11-top-ff_hot), forward-biasing the cross-coupled NMOS drain junctions at every wake-up.

Each top plate now has an HV NMOS from VDDA (MPRFA, MPRFB 2 um, MPRCA, MPRCB 4 um, all 0.45 um long) with its gate
on the doubler's own PDB, which charges the plate to about VDDA less a threshold from PD release until EN. It is off
once the plate is above that, so in regulation it adds only its source junction to the plate and no current.

The first cut tied the gate to VDDA as a diode. In power-down that left a path from VDDA through the precharge device,
the top plate and the output PMOS at zero gate drive into VBOOST, which the PD switch holds at VSS: the pd bench read
369.6 nA at ff_hot against the 50 nA limit, and 255 to 473 nA at the crossings. With the gate on PDB the device is off
in power-down, and the pd bench reads 7.96 nA at ff_hot and 0.95 nA at ss, 1.71 V, 85 C (`signoff sim
signoff/benlift.toml pd --corner ff_hot` and `signoff sim crossings/crossings.toml pd --corner ss_lovdd_hot`, before
and after the change at commit 9f9bfb4). A scratch run of the top bench to 1.3 us at
ff_hot, with the diode-connected first cut, compared three widths of the fine device, with the coarse one at twice the width.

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
