* benlift in its bench: supplies, inputs, the row, the reset bus and the bench controller

.include ../spice/benlift.spice
.include ../spice/benlift_seq_cosim.spice
.include ../spice/row.spice

* supplies ramp up with PD held high, so the run starts from zero with no operating point
vsupply vdda_src 0 pwl(0 0 50n {vdd})
rdda vdda_src vdda_board 0.5

* the chip's decoupling on VDDA, outside the macro. With none, the supply node had no capacitance behind 0.5 ohm and
* runs stopped on "trouble with node vdda" as ROW fell. vdda is the 0 V source at the macro's pin, so i(vdda) reads
* the macro's own current, not the smoothed current of the source
cdecouple vdda_board 0 100p
vdda vdda vdda_board 0
vddl vddl_src 0 pwl(0 0 50n {vddl})
rddl vddl_src vddl 0.5

* clock, power-down and reference
vclk clk_src 0 pulse(0 {vdd} 105n 1n 1n 24n 50n)
rclk clk_src clk 50
vpd pd_start 0 pwl(0 0 50n {vdd} 200n {vdd} 201n 0)
bpd pd_src 0 v = max(v(pd_start), v(pd_tail))
rpd pd_src pd 50

* power-down entry, driven by a bench controller that asserts PD again
rpdtail pd_tail 0 1g
vref vref_src 0 pwl(0 0 50n 1.2)
rref vref_src vref 1k

xdut vdda vddl 0 vref clk pd row rowg ready vboost benlift

* row and its reset bus
xrow rowg bus 0 row
vbus bus_src 0 pwl(0 0 50n {vdd})
rbus bus_src bus 20

* breakpoints every 0.5 ns while VDDLS ramps up: at ss_cold the sequencer's cells powering up stop ngspice on a
* timestep too small with the normal step control, and a global step cap would slow the whole run
vpace pace 0 pwl(0 0
+ 200n 0 200.5n 1 201n 0 201.5n 1 202n 0 202.5n 1 203n 0 203.5n 1 204n 0 204.5n 1 205n 0 205.5n 1
+ 206n 0 206.5n 1 207n 0 207.5n 1 208n 0 208.5n 1 209n 0 209.5n 1 210n 0 210.5n 1 211n 0 211.5n 1
+ 212n 0 212.5n 1 213n 0 213.5n 1 214n 0 214.5n 1 215n 0 215.5n 1 216n 0 216.5n 1 217n 0 217.5n 1
+ 218n 0 218.5n 1 219n 0 219.5n 1 220n 0 220.5n 1 221n 0 221.5n 1 222n 0 222.5n 1 223n 0 223.5n 1
+ 224n 0 224.5n 1 225n 0 225.5n 1 226n 0 226.5n 1 227n 0 227.5n 1 228n 0 228.5n 1 229n 0 229.5n 1
+ 230n 0 230.5n 1 231n 0 231.5n 1 232n 0 232.5n 1 233n 0 233.5n 1 234n 0 234.5n 1 235n 0 235.5n 1
+ 236n 0 236.5n 1 237n 0 237.5n 1 238n 0 238.5n 1 239n 0 239.5n 1 240n 0 240.5n 1 241n 0 241.5n 1
+ 242n 0 242.5n 1 243n 0 243.5n 1 244n 0 244.5n 1 245n 0 245.5n 1 246n 0 246.5n 1 247n 0 247.5n 1
+ 248n 0 248.5n 1 249n 0 249.5n 1 250n 0 250.5n 1 251n 0 251.5n 1 252n 0 252.5n 1 253n 0 253.5n 1
+ 254n 0 254.5n 1 255n 0 255.5n 1 256n 0 256.5n 1 257n 0 257.5n 1 258n 0 258.5n 1 259n 0 259.5n 1
+ 260n 0)
rpace pace 0 1meg

* READY in, ROW out through the bench's 50 ohm
abridge [ready] [ready_d] ready_bridge
.model ready_bridge adc_bridge(in_low={0.45*vddl} in_high={0.55*vddl})
.model gate_inv d_inverter(rise_delay=1n fall_delay=1n)
adac [row_d] [row_src] row_dac
.model row_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
rrowin row_src row 50

* XSPICE devices would otherwise cut trtol to 1 for the whole circuit and double its timepoints; 14 in place of the
* default 7 takes a fifth less CPU, with the figures within a millivolt or two. No setting tried (7, 10, 14) finishes
* every run of CI: one to three stop on a timestep too small (doc/notes/bench-trtol.md)
.option trtol=14 xtrtol=14

* sparse solver for the large matrix of the macro and its row
.option klu

* XSPICE limits how far a code model's analog input may move in one Newton iteration (0.1 V, or a quarter of its
* value) and counts every clipped input as unconverged. The bridges here only sense their nodes, so the limit adds
* iterations and nothing else, and with it runs stopped on a timestep too small as a bridge input rose
* (doc/notes/bench-cpu.md). 100 takes it out of play
.option convstep=100 convabsstep=100

* integration nodes start discharged
.ic v(xrow.n1)=0 v(xrow.n2)=0 v(xrow.n3)=0 v(xrow.n4)=0 v(xrow.n5)=0 v(xrow.n6)=0 v(xrow.n7)=0 v(xrow.n8)=0
+ v(xrow.n9)=0 v(xrow.n10)=0 v(xrow.n11)=0 v(xrow.n12)=0 v(xrow.n13)=0 v(xrow.n14)=0 v(xrow.n15)=0 v(xrow.n16)=0
+ v(xrow.n17)=0 v(xrow.n18)=0 v(xrow.n19)=0 v(xrow.n20)=0 v(xrow.n21)=0 v(xrow.n22)=0 v(xrow.n23)=0 v(xrow.n24)=0
+ v(xrow.n25)=0 v(xrow.n26)=0 v(xrow.n27)=0 v(xrow.n28)=0 v(xrow.n29)=0 v(xrow.n30)=0 v(xrow.n31)=0 v(xrow.n32)=0
+ v(xrow.n33)=0 v(xrow.n34)=0 v(xrow.n35)=0 v(xrow.n36)=0 v(xrow.n37)=0 v(xrow.n38)=0 v(xrow.n39)=0 v(xrow.n40)=0
+ v(xrow.n41)=0 v(xrow.n42)=0 v(xrow.n43)=0 v(xrow.n44)=0 v(xrow.n45)=0 v(xrow.n46)=0 v(xrow.n47)=0 v(xrow.n48)=0
+ v(xrow.n49)=0 v(xrow.n50)=0 v(xrow.n51)=0 v(xrow.n52)=0 v(xrow.n53)=0 v(xrow.n54)=0 v(xrow.n55)=0 v(xrow.n56)=0
+ v(xrow.n57)=0 v(xrow.n58)=0 v(xrow.n59)=0 v(xrow.n60)=0 v(xrow.n61)=0 v(xrow.n62)=0 v(xrow.n63)=0 v(xrow.n64)=0
