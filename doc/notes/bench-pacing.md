# Timestep too small at PD release, ss_cold

At ss_cold the top bench stopped at 211 ns, 10 ns after PD release, on a timestep too small. The switched logic
supply ramps through about 0.8 V there, and the sequencer's flip-flops resolve at a supply where the cold slow
models have little overdrive. The wake bench showed the same and caps its step at 0.2 ns.

A step cap for the whole top run would cost most of its time, so the bench has a pacing source with breakpoints
every 0.5 ns from 200 to 260 ns, loaded by 1 Mohm and connected to nothing else. Runs of the first 0.35 us at
ss_cold passed with breakpoints every 0.2, 0.5 and 1 ns, and failed without them.

The same bench at ss_cold then stopped at 2.115 us, where the first skip stops the coarse pair and moves the
comparator to the final tap. Runs of the first 2.3 us passed with `rshunt=1e12` (a 1 Tohm resistor from every node
to ground, 13.5 CPU minutes), with a 1 ns step cap (13.8 minutes) and with both (13.9 minutes). The configuration
sets rshunt for every bench and the top and avg benches cap the step at 1 ns, both for margin across the mismatch
samples.
