rowdrv into the bench row

.include ../spice/row.spice

vdda vdda 0 'vdd'
vpd pds 0 0
rpd pds pd 50
vrow rows 0 pulse(0 'vdd' 200n 1n 1n 499n 2u)
rrow rows row 50

* output from a 3.3 V source through a small resistance, 150 pF reservoir
vbst vbsts 0 3.3
rbst vbsts vboost 10
xcres vboost 0 cap_cmim w=316u l=316u

* reset bus at the reset level
vbus bus 0 'vdd'

xdut vdda 0 vboost row pd rowg rowdrv
xrow rowg bus 0 row

* integration nodes start discharged
.ic v(xrow.n1)=0 v(xrow.n2)=0 v(xrow.n3)=0 v(xrow.n4)=0 v(xrow.n5)=0 v(xrow.n6)=0 v(xrow.n7)=0 v(xrow.n8)=0
.ic v(xrow.n9)=0 v(xrow.n10)=0 v(xrow.n11)=0 v(xrow.n12)=0 v(xrow.n13)=0 v(xrow.n14)=0 v(xrow.n15)=0 v(xrow.n16)=0
.ic v(xrow.n17)=0 v(xrow.n18)=0 v(xrow.n19)=0 v(xrow.n20)=0 v(xrow.n21)=0 v(xrow.n22)=0 v(xrow.n23)=0 v(xrow.n24)=0
.ic v(xrow.n25)=0 v(xrow.n26)=0 v(xrow.n27)=0 v(xrow.n28)=0 v(xrow.n29)=0 v(xrow.n30)=0 v(xrow.n31)=0 v(xrow.n32)=0
.ic v(xrow.n33)=0 v(xrow.n34)=0 v(xrow.n35)=0 v(xrow.n36)=0 v(xrow.n37)=0 v(xrow.n38)=0 v(xrow.n39)=0 v(xrow.n40)=0
.ic v(xrow.n41)=0 v(xrow.n42)=0 v(xrow.n43)=0 v(xrow.n44)=0 v(xrow.n45)=0 v(xrow.n46)=0 v(xrow.n47)=0 v(xrow.n48)=0
.ic v(xrow.n49)=0 v(xrow.n50)=0 v(xrow.n51)=0 v(xrow.n52)=0 v(xrow.n53)=0 v(xrow.n54)=0 v(xrow.n55)=0 v(xrow.n56)=0
.ic v(xrow.n57)=0 v(xrow.n58)=0 v(xrow.n59)=0 v(xrow.n60)=0 v(xrow.n61)=0 v(xrow.n62)=0 v(xrow.n63)=0 v(xrow.n64)=0

.save v(vdda) v(row) v(rowg) v(xrow.g16) v(vboost) i(vbst) @n.xdut.xmlp1.nsg13_hv_pmos[ids] @n.xdut.xmlp2.nsg13_hv_pmos[ids]
.save v(xdut.rowb) v(xdut.g1) v(xdut.in) v(xdut.inb) v(xdut.x) v(xdut.xb) v(xdut.d1) v(xdut.d2) v(pd)

.control
tran 0.05n 1.2u
let vhalf = v(vdda)[0] / 2
let trow_r = -1
let tg_r = -1
let trow_f = -1
let tg_f = -1
meas tran trow_r when v(row)=$&vhalf rise=1
meas tran tg_r when v(xrow.g16)=2.97 rise=1
meas tran trow_f when v(row)=$&vhalf fall=1
meas tran tg_f when v(xrow.g16)=0.33 fall=1
let rise_ns = (tg_r - trow_r) * 1e9
let fall_ns = (tg_f - trow_f) * 1e9
meas tran qb integ i(vbst) from=150n to=1.15u
let q_pc = -qb * 1e12
let ils = @n.xdut.xmlp1.nsg13_hv_pmos[ids] + @n.xdut.xmlp2.nsg13_hv_pmos[ids]
meas tran qls integ ils from=150n to=1.15u
let q_shift_pc = abs(qls) * 1e12

* largest voltage between two terminals of each device, in the order of the schematic
define pmax(p, q) ((p + q + abs(p - q)) / 2)
define pmin(p, q) ((p + q - abs(p - q)) / 2)
define span(p, q) vecmax(abs(p - q))
define dev(d, g, s, b) pmax(pmax(pmax(span(d, g), span(d, s)), pmax(span(d, b), span(g, s))), pmax(span(g, b), span(s, b)))
let vdev_max_v = 0
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.rowb), v(row), v(vdda), v(vdda)))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.rowb), v(row), 0, 0))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.g1), v(pd), v(vdda), v(vdda)))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.in), v(xdut.rowb), v(xdut.g1), v(vdda)))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.in), v(xdut.rowb), 0, 0))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.in), v(pd), 0, 0))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.inb), v(xdut.in), v(vdda), v(vdda)))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.inb), v(xdut.in), 0, 0))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.xb), v(xdut.in), 0, 0))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.x), v(xdut.inb), 0, 0))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.xb), v(xdut.x), v(vboost), v(vboost)))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.x), v(xdut.xb), v(vboost), v(vboost)))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.d1), v(xdut.xb), v(vboost), v(vboost)))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.d1), v(xdut.xb), 0, 0))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.d2), v(xdut.d1), v(vboost), v(vboost)))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.d2), v(xdut.d1), 0, 0))
let vdev_max_v = pmax(vdev_max_v, dev(v(rowg), v(xdut.d2), v(vboost), v(vboost)))
let vdev_max_v = pmax(vdev_max_v, dev(v(rowg), v(xdut.d2), 0, 0))
let vdev_max_v = pmax(vdev_max_v, dev(v(rowg), v(pd), 0, 0))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.xb), v(xdut.x), 0, 0))
let vdev_max_v = pmax(vdev_max_v, dev(v(xdut.x), v(xdut.xb), 0, 0))

* lowest node of the row driver
let vnode_min_v = pmin(vecmin(v(xdut.rowb)), vecmin(v(xdut.g1)))
let vnode_min_v = pmin(vnode_min_v, pmin(vecmin(v(xdut.in)), vecmin(v(xdut.inb))))
let vnode_min_v = pmin(vnode_min_v, pmin(vecmin(v(xdut.x)), vecmin(v(xdut.xb))))
let vnode_min_v = pmin(vnode_min_v, pmin(vecmin(v(xdut.d1)), vecmin(v(xdut.d2))))
let vnode_min_v = pmin(vnode_min_v, vecmin(v(rowg)))

print rise_ns fall_ns q_pc q_shift_pc vdev_max_v vnode_min_v
.endc
.end
