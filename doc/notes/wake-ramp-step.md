# Wake bench stopping at ss_cold during the VDDLS ramp

The first wake run at ss_cold stopped at 214 ns, 14 ns after the power-down release, with "Timestep too small ... trouble with node vdda". VDDLS was near 0.77 V at that instant, and the two reset synchroniser flip-flops were settling into their reset state while their supply ramped. Taking out lsup, replacing the rppd resistors by ideal ones, holding the clock low or widening the header to 100 um all left the failure in place. Without the sequencer the run went through. The node named in the message is not where the trouble is.

With the largest step bounded at 0.2 ns, through the tstep of the `.tran` line, the run goes through at all three corners, at about four and a half minutes each. The fix is in the bench only, and the circuit is unchanged. The run that showed it was `signoff sim signoff/benlift.toml wake --corner ss_cold`.
