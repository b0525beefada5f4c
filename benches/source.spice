* Secondary coil, tuning capacitor and load
* The EMF (param emf, volts peak) starts at its zero crossing at t = 0.
.param fcarrier=13.56e6

* coil, Q 20 at 13.56 MHz
VEMF SRCP COILA sin(0 {emf} {fcarrier} 0 0 0)
L2 COILA COILB 1.5u
R2 COILB SRCN 6.39
C2 SRCP SRCN 91.8p

* terminal ammeters: i(VACP) flows into ACP
VACP SRCP ACP 0
VACN SRCN ACN 0

* DC path for the floating coil
RBLEEDP SRCP 0 10meg
RBLEEDN SRCN 0 10meg

* load; the controller supply joins VOUT at the storage capacitor
VLOAD VOUT LOADP 0
RL LOADP 0 1k
CL VOUT 0 470p
VCTLJ VOUT VCTL 0
