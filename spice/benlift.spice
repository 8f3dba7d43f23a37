* benlift macro: gate-boost charge pump for the column reset switches

.subckt benlift VDDA VDDL VSS VREF CLK PD ROW ROWG READY VBOOST

* pump
xclk VDDA VSS CLK PD ROW PUMP EN PFA PFB PCA PCB LPUMP CLKO TAPLO clkgen
xdbl VDDA VSS VBOOST PD PFA PFB PCA PCB doubler
xres VBOOST VSS reservoir

* regulation
xdiv VBOOST VSS FBH FBL DIVB divider
xcmp VDDA VSS VREF FBH FBL TAPLO PD PUMP comp
xpds VDDA VSS VBOOST PD DIVB pdsw

* row driver
xrow VDDA VSS VBOOST ROW PD ROWG rowdrv

* logic domain and its shifters
xgat VDDA VDDL VSS PD READYI VDDLS RSTN RST READY lgate
xlup VDDA VSS VDDLS ENL RSTN EN lsup
xldn VDDLS VSS CLKO LPUMP RST CLKL LPUMPL RSTNL lsdn
xseq VDDLS VSS CLKL RSTNL LPUMPL ENL READYI benlift_seq

* estimated wire loads between the blocks; the doubler's own wires, its plate-phase inputs included, come with its
* extraction. VBOOST keeps its estimate: it is routed over the macro to the reservoir, divider, switch and row driver
xw1 VBOOST VSS cparasitic c=300f
xw6 FBH VSS cparasitic c=15f
xw7 FBL VSS cparasitic c=15f
xw8 PUMP VSS cparasitic c=20f
xw9 TAPLO VSS cparasitic c=20f
xw10 EN VSS cparasitic c=20f
xw11 CLKO VSS cparasitic c=30f
xw12 LPUMP VSS cparasitic c=30f
xw13 ROWG VSS cparasitic c=50f
xw14 VDDLS VSS cparasitic c=50f
xw15 RSTN VSS cparasitic c=30f

.ends benlift
