The comparator that first met the delay at 4.4 uA had a 2/1 um input pair and 1/0.4 um loads. In a mismatch run of the trip point over 8 seeds at tt its offset came out at 8 mV standard deviation at FB, 22 mV referred to VBOOST, and a four-sample run of the comp bench showed trip points from 3.26 to 3.33 V. The kit's threshold mismatch is 7 mV um for the thick-oxide NMOS and 4.5 mV um for the PMOS. Loads in weak inversion refer their mismatch to the input almost one to one, and the loads were the largest share. Running the same sweep with mismatch on one group of devices at a time showed where it came from. The bias mirrors, also in weak inversion, spread the tail current by 40%.

The input pair is now 16/1 um and the loads are 1/2 um, in moderate inversion, so their transconductance is less than half of the input's. The second-stage mirror is 1/2 um and the bias units are 1/4 um. The offset is now about 2.4 mV at FB, and the tail current spread is 12%. The larger load nodes cost speed, and the cross-coupled ratio went from 0.7 to 0.3 with the second stage at twice the diode current to keep the delay under 20 ns at ss_cold. The supply current at tt rose from 4.4 to 6.5 uA.
