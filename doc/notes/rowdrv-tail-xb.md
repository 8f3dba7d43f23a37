# Row driver shifter node over VBOOST in the power-down tail

In power-down the row driver's shifter holds x low and xb high, and MLP1 (gate on x) pulls xb up to VBOOST. While
the discharge switch takes VBOOST to VSS, xb follows only as long as MLP1 conducts. Below about one PMOS threshold
MLP1 lets go, and xb stays near 0.4 V while VBOOST reaches 0.1 V. Its drain junction on the VBOOST well is then
forward-biased by 0.22 V at tt and 0.31 V at ss_cold (top bench, node list of `benches/measure_top.py --junctions`).

## First fix, failed

MPDT (HV NMOS, 0.3/0.6 um, gate on PD) ties xb to VBOOST in power-down once VBOOST is below VDDA less a threshold,
and xb then follows VBOOST to 0 V. It took xb off the junction list, but it also turned MD1N off earlier in the
tail. d1 was then left floating at 0 V, and the fall of VBOOST coupled through the gate of MD2P took it to -0.305 V
at ss_cold and -0.234 V at tt, under the -0.3 V floor of the lowest node (top bench, before -0.138 V at ss_cold).

## Fix

MPDD (HV NMOS, 0.3/0.6 um, gate on PD) holds d1 at VSS in power-down. d1 is low there anyway, because xb is high,
so MPDD fights nothing. ROWG stays held by MPDG.
