# Shifter nodes over their wells at PD entry

At PD entry lgate switches VDDLS off and discharges it in about 40 ns, and RST rises a few ns after PD. The VDDLS
inverters of lsdn and lsup whose output is high then follow VDDLS down through their PMOS only until the PMOS lets go
near its threshold, and the node stays there while VDDLS reaches 0 V. In lsup, node b floats high once RSTN raises
a and MP8 turns off, and a's rise through MP8's gate lifts it over VDDA. The top runs before the change read:

| Node over its well | tt (V) | ss_cold (V) | ff_hot (V) |
|---|---|---|---|
| lsup b over VDDA | 0.359 | 0.183 | 0.368 |
| lsup enlb over VDDLS | 0.285 | 0.137 | 0.181 |
| lsdn LPUMPL over VDDLS | 0.267 | 0.360 | 0.159 |
| lsdn clkb over VDDLS | 0.237 | 0.295 | 0.156 |

## Fix

- lsup M11 (0.3/0.45 um, gate on a) takes b low as a rises, so a's kick cannot lift it.
- lsup M12, lsdn M11 and M12 (0.3/2 um) are NMOS between the node and VDDLS, gated by a or RST, which tie the node to
  VDDLS in reset once VDDLS is below VDDA less a threshold. The node is high there, so nothing is fought, except clkb
  while the clock runs in the 150 ns of reset after the release, where M1 wins easily.

## First cut, failed

Tying clkb to VDDLS alone took the gate of M3 and M4 down with VDDLS, so CLKL was left floating at 0 V and the
gate's fall coupled it to -0.265 V at ss_cold (top bench, against -0.236 V for the lowest node before). lsdn M13
(0.3/2 um, gate on RST) now holds CLKL at VSS in reset. CLKL is low there, so M13 fights only the clock's high
phases in the reset after the release, and loses to M4.
