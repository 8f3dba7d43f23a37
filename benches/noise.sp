benlift noise: reset noise on the far integration node, an estimate from .noise with the switch on

.include ../spice/row.spice

* ROWG held at the regulated level through the row driver's output resistance
vrowg rowg_src 0 3.3
rrowg rowg_src rowg 100
xrow rowg bus 0 row
vbus bus_src 0 dc {vdd} ac 1
rbus bus_src bus 20

* ngspice has no periodic noise analysis, so this is the noise of the closed switch settled on its node,
* integrated over all frequencies, and the figure is an estimate
.control
noise v(xrow.n64) vbus dec 20 1 1e11
setplot noise2
* onoise_total is already an rms voltage, not a power
let vn_uv = onoise_total * 1e6
print vn_uv
.endc
.end
