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
