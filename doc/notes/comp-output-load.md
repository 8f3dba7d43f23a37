With the gain stage fixed, the comparator still needed 24 to 28 ns at tt. The second stage's output node was charged by only 0.2 uA of imbalance, and the first inverter on it was 0.5/1 um in thick oxide. That inverter alone loaded the node with about 5 fF, as much as the rest of the node together.

The inverter is now 0.3/0.45 um, and the second stage mirrors the load diodes at 2:1 with 0.4 um lengths. The comp bench at tt went from 24 to 12 ns at the same supply current.
