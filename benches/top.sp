benlift top: whole macro from power-down through READY and one row reset

.include macro_bench.spice
.include row_at_firing.spice

* every node of the macro's devices, for the largest device voltage and the lowest node (written to top_nodes.raw)
.include ../build/top_save.spice

.control
save v(finish) v(vboost) v(ready) v(xdut.pump) v(row) v(rowg) v(xrow.g16) v(xdut.en) v(pd) v(bus_src) v(vddl_src) @n.xdut.xcmp.xmtail.nsg13_hv_nmos[ids]
save v(xrow.n1) v(xrow.n2) v(xrow.n3) v(xrow.n4) v(xrow.n5) v(xrow.n6) v(xrow.n7) v(xrow.n8) v(xrow.n9) v(xrow.n10) v(xrow.n11) v(xrow.n12) v(xrow.n13) v(xrow.n14) v(xrow.n15) v(xrow.n16) v(xrow.n17) v(xrow.n18) v(xrow.n19) v(xrow.n20) v(xrow.n21) v(xrow.n22) v(xrow.n23) v(xrow.n24) v(xrow.n25) v(xrow.n26) v(xrow.n27) v(xrow.n28) v(xrow.n29) v(xrow.n30) v(xrow.n31) v(xrow.n32) v(xrow.n33) v(xrow.n34) v(xrow.n35) v(xrow.n36) v(xrow.n37) v(xrow.n38) v(xrow.n39) v(xrow.n40) v(xrow.n41) v(xrow.n42) v(xrow.n43) v(xrow.n44) v(xrow.n45) v(xrow.n46) v(xrow.n47) v(xrow.n48) v(xrow.n49) v(xrow.n50) v(xrow.n51) v(xrow.n52) v(xrow.n53) v(xrow.n54) v(xrow.n55) v(xrow.n56) v(xrow.n57) v(xrow.n58) v(xrow.n59) v(xrow.n60) v(xrow.n61) v(xrow.n62) v(xrow.n63) v(xrow.n64)
stop when v(finish) > 0.5
save v(vdda) i(vdda) v(xdut.xdbl.tfa) v(xdut.xdbl.tfb) v(xdut.xdbl.tca) v(xdut.xdbl.tcb) v(xdut.xdbl.wfa) v(xdut.xdbl.wfb) v(xdut.xdbl.wca) v(xdut.xdbl.wcb) v(xdut.xdbl.bfa) v(xdut.xdbl.bfb) v(xdut.xdbl.bca) v(xdut.xdbl.bcb) v(xdut.xdbl.pdb) v(xdut.xrow.rowb) v(xdut.xrow.g1) v(xdut.xrow.in) v(xdut.xrow.inb) v(xdut.xrow.xb) v(xdut.xrow.x) v(xdut.xrow.d1) v(xdut.xrow.d2) v(xdut.xpds.foot) v(xdut.divb) v(xdut.fbh) v(xdut.fbl)
tran 1n 16u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata top.dat v(vdda) i(vdda) v(xdut.xdbl.tfa) v(xdut.xdbl.tfb) v(xdut.xdbl.tca) v(xdut.xdbl.tcb) v(xdut.xdbl.wfa) v(xdut.xdbl.wfb) v(xdut.xdbl.wca) v(xdut.xdbl.wcb) v(xdut.xdbl.bfa) v(xdut.xdbl.bfb) v(xdut.xdbl.bca) v(xdut.xdbl.bcb) v(xdut.xdbl.pdb) v(xdut.xrow.rowb) v(xdut.xrow.g1) v(xdut.xrow.in) v(xdut.xrow.inb) v(xdut.xrow.xb) v(xdut.xrow.x) v(xdut.xrow.d1) v(xdut.xrow.d2) v(xdut.xpds.foot) v(xdut.divb) v(xdut.fbh) v(xdut.fbl) v(vboost) v(ready) v(xdut.pump) v(row) v(rowg) v(xrow.g16) v(xdut.en) v(pd) v(bus_src) v(vddl_src) @n.xdut.xcmp.xmtail.nsg13_hv_nmos[ids] v(xrow.n1) v(xrow.n2) v(xrow.n3) v(xrow.n4) v(xrow.n5) v(xrow.n6) v(xrow.n7) v(xrow.n8) v(xrow.n9) v(xrow.n10) v(xrow.n11) v(xrow.n12) v(xrow.n13) v(xrow.n14) v(xrow.n15) v(xrow.n16) v(xrow.n17) v(xrow.n18) v(xrow.n19) v(xrow.n20) v(xrow.n21) v(xrow.n22) v(xrow.n23) v(xrow.n24) v(xrow.n25) v(xrow.n26) v(xrow.n27) v(xrow.n28) v(xrow.n29) v(xrow.n30) v(xrow.n31) v(xrow.n32) v(xrow.n33) v(xrow.n34) v(xrow.n35) v(xrow.n36) v(xrow.n37) v(xrow.n38) v(xrow.n39) v(xrow.n40) v(xrow.n41) v(xrow.n42) v(xrow.n43) v(xrow.n44) v(xrow.n45) v(xrow.n46) v(xrow.n47) v(xrow.n48) v(xrow.n49) v(xrow.n50) v(xrow.n51) v(xrow.n52) v(xrow.n53) v(xrow.n54) v(xrow.n55) v(xrow.n56) v(xrow.n57) v(xrow.n58) v(xrow.n59) v(xrow.n60) v(xrow.n61) v(xrow.n62) v(xrow.n63) v(xrow.n64)
set filetype=binary
write top_nodes.raw
rusage all
.endc
.end
