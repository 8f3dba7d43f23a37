benlift model: capacitance of the VBOOST node and the charge of one row reset, with no pump

.include ../spice/row.spice

vdda vdda 0 {vdd}
vpd pd 0 0
vrow_src row_src 0 pwl(0 0 400n 0 401n {vdd} 900n {vdd} 901n 0)
rrowin row_src row 50

* every block on VBOOST but the doubler, with the macro's wire estimate
xres vboost 0 reservoir
xdiv vboost 0 fbh fbl divb divider
xpds vdda 0 vboost pd divb pdsw
xdrv vdda 0 vboost row pd rowg rowdrv
xw1 vboost 0 cparasitic c=300f
xw13 rowg 0 cparasitic c=50f

* the row, its bus and its integration nodes from 0 V, as in the top bench
xrow rowg bus 0 row
vbus bus_src 0 {vdd}
rbus bus_src bus 20
.ic v(vboost)=3.3 v(xrow.n1)=0 v(xrow.n2)=0 v(xrow.n3)=0 v(xrow.n4)=0 v(xrow.n5)=0 v(xrow.n6)=0 v(xrow.n7)=0
+ v(xrow.n8)=0 v(xrow.n9)=0 v(xrow.n10)=0 v(xrow.n11)=0 v(xrow.n12)=0 v(xrow.n13)=0 v(xrow.n14)=0 v(xrow.n15)=0
+ v(xrow.n16)=0 v(xrow.n17)=0 v(xrow.n18)=0 v(xrow.n19)=0 v(xrow.n20)=0 v(xrow.n21)=0 v(xrow.n22)=0 v(xrow.n23)=0
+ v(xrow.n24)=0 v(xrow.n25)=0 v(xrow.n26)=0 v(xrow.n27)=0 v(xrow.n28)=0 v(xrow.n29)=0 v(xrow.n30)=0 v(xrow.n31)=0
+ v(xrow.n32)=0 v(xrow.n33)=0 v(xrow.n34)=0 v(xrow.n35)=0 v(xrow.n36)=0 v(xrow.n37)=0 v(xrow.n38)=0 v(xrow.n39)=0
+ v(xrow.n40)=0 v(xrow.n41)=0 v(xrow.n42)=0 v(xrow.n43)=0 v(xrow.n44)=0 v(xrow.n45)=0 v(xrow.n46)=0 v(xrow.n47)=0
+ v(xrow.n48)=0 v(xrow.n49)=0 v(xrow.n50)=0 v(xrow.n51)=0 v(xrow.n52)=0 v(xrow.n53)=0 v(xrow.n54)=0 v(xrow.n55)=0
+ v(xrow.n56)=0 v(xrow.n57)=0 v(xrow.n58)=0 v(xrow.n59)=0 v(xrow.n60)=0 v(xrow.n61)=0 v(xrow.n62)=0 v(xrow.n63)=0
+ v(xrow.n64)=0

* a known charge of 10 pC at 100 ns measures the node's capacitance
icharge 0 vboost pwl(0 0 100n 0 101n 1m 110n 1m 111n 0)

.control
save v(vboost) v(row) v(rowg) i(vdda)
tran 0.1n 1.2u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata model_row.dat v(vboost) v(row) v(rowg) i(vdda)
rusage all
.endc
.end
