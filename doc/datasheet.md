# benlift datasheet

benlift is a gate-boost charge pump hard macro on IHP SG13G2. It raises the gates of the column reset switches of a
snapshot infrared readout to a regulated 3.3 V, so that each integration node resets to the full VDDA with no
threshold loss. A cross-coupled voltage doubler charges a 150 pF MIM reservoir, a comparator on a compensated
divider skips pump decisions once the output passes its trip point, and a level-shifting row driver switches the row
gate line between 0 V and the boosted rail. A sequencer on the 1.2 V logic supply gates the pump clock after
power-down release and raises READY once the output is held. Regulation is untrimmed.

Every analog device is a thick-oxide sg13_hv transistor, so the macro runs from VDDA up to 1.89 V with no device
over 3.6 V. The sequencer uses sg13g2_stdcell cells behind a switched logic supply.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.71 to 1.89 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| VSS | ground | 0 V | ground and substrate |
| VREF | input | 1.2 V | regulation reference, gate load only |
| CLK | input | 0 V to VDDA | 20 MHz pump and sequencer clock |
| PD | input | 0 V to VDDA | power-down, asserted high |
| ROW | input | 0 V to VDDA | row reset command, 500 ns at 78 kHz |
| ROWG | output | 0 V or VBOOST | row gate line |
| READY | output | 0 V to VDDL | high once the output is regulated |
| VBOOST | output | 3.2 to 3.6 V | boosted rail |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.71 | 1.8 | 1.89 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -20 | 27 | 85 | C |
| VREF | | 1.2 | | V |
| CLK frequency | | 20 | | MHz |
| ROW rate | | 78 | | kHz |
| ROW pulse | | 500 | | ns |
| Load on ROWG | | 64 switches, 1 pF line | | |

The corners of the characteristics below are tt (1.8 V, 27 C), ss_cold (ss models, 1.71 V, -20 C, worst-case
resistors and capacitors) and ff_hot (ff models, 1.89 V, 85 C, best-case resistors and capacitors), with the logic
supply at 1.2, 1.08 and 1.32 V. Mismatch samples are drawn with fixed seeds at each corner.

## Functional description

In power-down the pump clock stops at its first gate, the comparator bias is off, the divider is open, VBOOST is
discharged to VSS, ROWG is low, the switched logic supply is off and READY is held low. When PD falls, the logic
supply comes up and the sequencer leaves reset about 150 ns later, waits 8 clock cycles for the comparator bias and
enables the pump.

Pump decisions are taken at both edges of CLK. A fired decision moves exactly one charge packet from each active
pair. Both pairs pump from the enable while the comparator watches a lower divider tap (trip about 3.14 V). The first
skipped decision stops the coarse pair and moves the comparator to its final tap (rising trip about 3.30 V), and the
fine pair alone regulates from then on. READY rises about 11 cycles after the fine pair's first skip, and a run of
fired decisions restarts that count. A rising edge of ROW forces a decision, so the pump starts to replace the row's
charge before the comparator sees the droop.

## Electrical characteristics

<!-- characteristics -->

## Curves

The curves are drawn by committed scripts from the run folders of the clean-clone CI named in the table above
(`doc/plot_datasheet.py` from the top bench at tt, ss_cold and ff_hot, `doc/plot_model.py` from the model bench at
the same corners), except the regulation spread, which `doc/plot_spread.py` draws from doc/regulation-spread.md
(`make spread`, schematic), and the layout, which `doc/plot_layout.py` draws from the built GDS.

Wake-up from PD release on a discharged VBOOST, with READY (transistors, doubler extracted):

![Wake-up](wake.png)

One row reset after READY, with the droop and the recovery of VBOOST and the row gate line (transistors, doubler
extracted):

![Row reset](row_reset.png)

Wake-up in the model and on transistors at each corner:

![Model against transistors](model_wake.png)

Trip points of the comparator referred to VBOOST over mismatch, mean and 3 sigma, against the output window:

![Regulation spread](regulation_spread.png)

The drawn doubler core:

![Doubler layout](doubler_layout.png)

## Application notes

**Supplies and PD.** PD must be high while either supply ramps. VDDA and VDDL may come up in either order. If VDDL
arrives after PD is released, the sequencer still starts in reset, because its reset release waits for the switched
logic supply. READY is low whenever PD is high or VDDL is absent.

**Duty cycling.** PD may be asserted from regulation and released at any time. VBOOST is discharged to below 0.1 V
within about 1 us, and every release then wakes as from cold, so the wake-up time below holds for each frame. A short
power-down (300 ns) wakes faster, because the divider stays closed.

**ROW timing.** Issue ROW only after READY. The droop of one reset and its recovery fit within one row period at
78 kHz, so no spacing beyond the row rate is needed. ROWG follows ROW with the row driver's delay and returns to 0 V
in power-down.

**What VBOOST may load.** VBOOST is meant for the row gate line through ROWG and for gate loads. The droop scales
with the charge of one reset against the 150 pF reservoir, so a larger gate load raises it roughly in proportion.
The doubler is characterised with the divider's 3.4 uA as its only DC load, and the fine pair's ceiling is then at
least 3.36 V at every corner against a rising trip near 3.30 V. A DC load beyond that eats into this margin and must
be checked against the doubler bench before it is connected. VBOOST must not be driven from outside.

**VREF.** VREF drives gates only. The regulated level scales with it (3.3 V at 1.2 V).

**Decoupling.** The characterisation bench feeds VDDA through 0.5 ohm with 100 pF of on-chip decoupling. The VDDA
current is largest just after the PD release, when the plate drivers' PD switches close and both pairs start to pump
(up to 8.7 mA at ff, 1.89 V, -20 C in doc/crossings.md), and its rate of change from READY on stays within the
limit of the table above.
