* Differential centre-tapped coil, 3.9 nH, Q = 10 at 4 GHz and 27 C

* The kit has no inductor model, so the coil is this lumped pi model of plain L, R, C
* and K elements and stays outside every drawn cell. The halves are coupled (k = 0.5)
* as in a symmetric spiral. Differential current sees 2*Lhalf*(1+k) = 3.9 nH, while
* common-mode current sees only Lhalf*(1-k). The series resistance is the winding's
* aluminium with its 3.9e-3/K on the circuit temperature (nominal 27 C), so Q falls to
* about 7.2 at 125 C and rises to about 13.5 at -40 C. The shunt legs return to the centre
* tap because the model has no substrate pin.
.subckt coil_pi GP GN CT
.param lhalf=1.3n kcouple=0.5 rhalf=4.901 cshunt=25f

* half windings
L1 GP M1 {lhalf}
R1 M1 CT {rhalf} tc1=3.9e-3
L2 M2 GN {lhalf}
R2 CT M2 {rhalf} tc1=3.9e-3
K12 L1 L2 {kcouple}

* shunt legs
C1 GP CT {cshunt}
C2 GN CT {cshunt}
.ends coil_pi
