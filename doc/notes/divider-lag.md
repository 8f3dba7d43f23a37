# Late first skip at wake-up

The first top run at tt missed the wake_level row, 2.48% against 2%. VBOOST peaked at 3.396 V and was still
3.387 V when READY rose, while the regulated level was 3.305 V. A run with the divider taps saved showed the cause.
During the wake-up ramp both taps sat about 3.5% below their resistive ratio (FBH/VBOOST 0.352 at 1.775 us against
20/55 = 0.364), and the error decayed over about a microsecond after the ramp stopped. The coarse pair therefore
stopped near 3.29 V instead of 3.14 V, and the fine pair pumped on to 3.39 V before the comparator saw the final
trip.

The tap capacitors (3.3 pF in all) held the ratio against the comparator, but not against the substrate
capacitance spread along the 55 rppd units, about 2 fF each, which leaves a slow component of a few percent. The
tap capacitors are now eight times larger, 13.2 pF a tap in the same ratios, so that component falls to about
0.45%. This costs about 17,500 um2 of MIM.
