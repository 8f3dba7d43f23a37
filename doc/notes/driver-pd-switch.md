# Plate driver node over VDDA at PD entry

With the 20 pF fine pair and its drivers three times wider, the junction row failed at tt: the node ph of the fine
plate driver of plate a rose 0.347 V over VDDA about 8 ns after PD was asserted from regulation (top bench at tt,
`signoff sim signoff/benlift.toml top --corner tt --samples 0`, the tree of commit 1cbdf83). The coarse driver of
plate b read 0.312 V at the same moment.

## Cause

The PD switch M13 sat between VDDA and ph, and the phase switch M14 between ph and the plate. PD opens M13 at once,
while clkgen takes the phases low about 2 ns later, so the plates still move with the drivers half off. PFB fell,
tfb fell with its plate, MPFA turned on and lifted tfa toward VBOOST, and tfa carried the floating bottom plate bfa
up to 1.25 V through its 20 pF, because PDB was falling and the footer M16 no longer held it. With M13 and M14 both
off, ph was coupled up by the edge of PD on the 120 um M13 (to 1.91 V) and then by the plate through M14, to 2.14 V.

## Fix

M13 now sits on the plate side, between ph and the plate, and M14 between VDDA and ph, in both drivers. The same two
devices are in series, so the driver's strength is unchanged, but when both are off ph follows the plate, which stays
under VDDA, and no p+ node of the driver is left floating against its well. The three corners then read 0.276, 0.250
and 0.287 V for the whole macro, with the top plates the largest (top runs of commit 63c97c2), and the largest
device voltage there moved by at most 4 mV. At ss, 1.89 V, -20 C, however, it rose from 3.563 to 3.604 V, over the
3.6 V limit (`signoff sim crossings/crossings.toml top --corner ss_hivdd_cold --samples 0`), and that crossing is open.

## The crossing at 1.89 V, -20 C

The device at 3.604 V was the fine top plate tfa against VSS, about 9.36 us into the run, at a single fired decision
in regulation. Its bottom plate bfa rose through half of VDDA 0.39 ns before bfb fell through it, so MPFA was still
off while tfa rose, and tfa reached 3.604 V with VBOOST at 3.304 V. That is the skew of doc/notes/doubler-plate-peak.md,
back at the width where the peak climbs: with the drivers three times wider and M13 moved, the fall of the plate
waits longer for the pull-up of the final NMOS gate. Scratch copies of that run, the extracted netlist edited,
gave these figures.

| Change | Largest skew, rise before fall (ns) | Largest device voltage (V) | Junction figure (V) |
|---|---|---|---|
| none (M5, M6 at 2.25 um, MPFA, MPFB at 38.5 um) | 0.39 | 3.604 | 0.296 |
| M5, M6 at 2.55 um | 0.23 | 3.561 | 0.270 |
| M5, M6 at 2.7 um | 0.15 | 3.561 | 0.281 |
| MPFA, MPFB at 46 um | | 3.594 | 0.309 |

M5 and M6 of the fine driver are now 2.55 um in both views. The top bench reads 3.561 V at that crossing, and 3.483,
3.468 and 3.552 V at tt, ss_cold and ff_hot, with wake-up unchanged to the nanosecond and the junction figure 0.268,
0.267, 0.289 and 0.270 V (top runs m255-tt, m255-ss_cold, m255-ff_hot and, on crossings/crossings.toml, m255-hc, of
the circuit of commit 89dcf17). The fine ceiling at ss_cold on ideal plate phases went from 3.389 to
3.385 V (`signoff run signoff/doubler.toml` on the same tree). A wider output PMOS drains the plate faster but lowers
the peak by 10 mV only and loads the other plate, which then forward-biases its well by 0.309 V, so it was not taken.
