# Divider taps dragged below VSS at power-down entry

The lower tap capacitors returned to DIVB, the bottom of the string, which has no DC path once PD opens XMDIV. When
PD discharged VBOOST from 3.3 V, the roughly 6 pF of tap capacitance dragged DIVB about 3 V down until XMDIV's drain
junction clamped it near -0.6 V, and FBH and FBL reached about -0.4 V at the comparator's input switches.

CLB and CHB now return to VSS. While the string is closed DIVB sits within millivolts of VSS, so the compensation is
unchanged. In power-down the capacitive divider should take the taps down with VBOOST toward 0 V with no node below VSS. No
bench asserts PD from regulation yet, so that is not shown by a run. The spread bench (`make spread`) gives the
trips on the new return.
