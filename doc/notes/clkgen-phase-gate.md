# Plate phases held low in power-down

clkgen's toggle flip-flops are reset in power-down, and the phase mux then gives PFA and PCA low and PFB and PCB
high. At PD release the B bottom plates rose at once, which kicked the precharged top plates over their wells and took
the coarse driver's NOR node ng 0.20 to 0.27 V over VDDA (top runs at tt, ss_cold and ff_hot). Each phase cell's first
stage is now a NAND of the mux node mx and run (EN and not PD), so all four phases are low in power-down and until
EN. The toggle flip-flops are reset from run through two inverters (stop, runl), so the phases are off before the
flip-flop state moves at PD's edge. At EN's rise PFB and PCB rise from the reset state, and the first fired decision
toggles them a clock phase later.

## First cut, failed

The first cut put run's NMOS at the bottom of the NAND stack, below the mx device. At PD entry run's fall left s3
floating, and mxb's rise through MP5 carried s3 up with it, so the gate-source capacitance of the mx device kicked
mx (and the flip-flop output behind its transmission gate) over VDDA. On PCB's cell that was 0.313 V at tt and 0.240 V
at ss_cold (top bench). With run's device on top, next to mxb, the mx device holds s3 at 0 V, and the kick in the
clkgen bench at tt is 0.02 to 0.05 V on the four cells.
