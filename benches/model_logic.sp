benlift model: reset release and the sequencer's edges through lgate and the shifters, sequencer co-simulated

.include ../spice/benlift_seq_cosim.spice

* supplies and PD as in the macro's bench; CLKO at the bench clock's timing
vsupply vdda_src 0 pwl(0 0 50n {vdd})
rdda vdda_src vdda 0.5
cdecouple vdda 0 100p
vddl vddl_src 0 pwl(0 0 50n {vddl})
rddl vddl_src vddl 0.5
vpd pd_src 0 pwl(0 0 50n {vdd} 200n {vdd} 201n 0)
rpd pd_src pd 50
vclk clk_src 0 pulse(0 {vdd} 105n 1n 1n 24n 50n)
rclk clk_src clko 50

* the latched decision falls 2 ns after the rising edge at 955.5 ns, as clkgen's flip-flop moves it
vlp lp_src 0 pwl(0 0 50n {vdd} 957n {vdd} 958n 0)
rlp lp_src lpump 50

xgat vdda vddl 0 pd readyi vddls rstn rst ready lgate
xlup vdda 0 vddls enl rstn en lsup
xldn vddls 0 clko lpump rst clkl lpumpl rstnl lsdn
xseq vddls 0 clkl rstnl lpumpl enl readyi benlift_seq

* wire loads as in the macro
xw10 en 0 cparasitic c=20f
xw11 clko 0 cparasitic c=30f
xw12 lpump 0 cparasitic c=30f
xw14 vddls 0 cparasitic c=50f
xw15 rstn 0 cparasitic c=30f

.option trtol=14 xtrtol=14 convstep=100 convabsstep=100

.control
save v(pd) v(clko) v(clkl) v(rstnl) v(en) v(ready) v(vdda) v(vddl)
tran 0.2n 1.62u 0 0.2n uic
set wr_singlescale
set wr_vecnames
wrdata model_logic.dat v(pd) v(clko) v(clkl) v(rstnl) v(en) v(ready) v(vdda) v(vddl)
rusage all
.endc
.end
