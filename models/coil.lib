* Differential centre-tapped coil, 2.0 nH, Q = 10 at 4 GHz

* The kit has no inductor model, so the coil is this lumped pi model of
* plain L, R, C and K elements and stays outside every drawn cell. The
* series resistance is fixed, so R_P falls as the square of frequency.
* The halves are coupled (k = 0.5) as in a symmetric spiral. Differential
* current sees 2*Lhalf*(1+k) = 2.0 nH, while common-mode current sees only
* Lhalf*(1-k), which keeps the common mode far above the band and starved of
* R_P. The shunt legs return to the centre tap because the model has no
* substrate pin.
.subckt coil_pi GP GN CT
.param lhalf=0.6667n kcouple=0.5 rhalf=2.513 cshunt=20f

* half windings
L1 GP M1 {lhalf}
R1 M1 CT {rhalf}
L2 M2 GN {lhalf}
R2 CT M2 {rhalf}
K12 L1 L2 {kcouple}

* shunt legs
C1 GP CT {cshunt}
C2 GN CT {cshunt}
.ends coil_pi
