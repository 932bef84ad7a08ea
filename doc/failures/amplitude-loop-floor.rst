Amplitude loop held at the reference floor at ff_hot
====================================================

The amplitude loop can only add current to the replica through Mx, so the constant-gm reference sets the least core current.
With its resistor at L = 4 (first L = 3) the reference alone gave 44 uA of replica current at ff_hot, more than code 0 needs there.
vc fell to 0.39 to 0.43 V, where Mx is off, and the tank amplitude stayed at 0.57 to 0.67 V with 9.1 to 9.9 mW of supply power at code 0 (startup bench on the extracted core with the loop added, scratch runs).

The fix is a resistor of L = 7, which lowers the floor below what code 0 needs at ff_hot, so vc regulates there at 0.62 V with Mx on.
Code 0 at ff_hot then regulates at 0.49 V and 8.5 mW, and the slow corners start on Mx's current, which is at its highest at the first enable.
