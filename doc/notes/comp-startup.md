The start-up flag is reset in power-down and is pulled high by a copy of the PMOS mirror once the loop runs. Its first injector, a 0.5/0.4 um PMOS into the NMOS gate line, pushed about 5 uA into that line. The PMOS gate line lagged behind, since it is heavy and had been pushed above VDDA when power-down ended. The flag therefore stayed low for 30 ns and the tail current reached 40 uA, 20 times its final value, before it settled 300 ns later. A start-up transient at tt with the tail current saved showed it.

Pulling the PMOS gate line down instead failed the other way. The flag rose within 5 ns, before the NMOS line had charged, and the loop stayed near zero for a microsecond. The injector now feeds the NMOS gate line again through a 0.3/1 um device. With the long bias units the gate lines are heavy, so the tail current still peaks at about 8 times its final value 50 to 100 ns after power-down ends. It is 1.27 to 1.46 times its final value 300 ns after power-down ends and has settled within 1 us at all corners.
