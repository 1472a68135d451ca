# Limiter OTA could not drive the shunt to full load at ff_hot

In the first DC sweep the shunt reached only 0.48 mA at VOUT = 1.27 V at ff_hot, against the 0.75 mA of a 0 dBm field. The lvt input pair runs at a V_SG of about 0.1 V at ff_hot, so the tail sits near 0.7 V and the OTA output saturates at 0.68 V, below the 0.74 V the 120 um shunt needs at that corner.

Two changes fixed it. The pair's wells were moved from TAIL to VDD, because the body effect raises the pair's threshold most at ff_hot, where the tail is lowest. A 1/60 replica of the shunt now adds its current to the OTA tail, which raises V_SG and the output swing as the shunt current grows. Full load is now reached at 1.236 V at ff_hot and 1.237 V at ss_cold, and the replica is off at rest, so it costs nothing at the knee.
