* ---------------------------------------------------------------------------
* coil.sp    lumped centre-tapped tank coil, Q of 10 at 1 GHz
* ---------------------------------------------------------------------------
* Off-chip to the drawn core. Each half is 4 nH with 2.51 ohm in series, so
* wL/R = 10 at 1 GHz and the differential inductance is 8 nH.

.subckt coil p n ct
l1 p  mp 4n
r1 mp ct 2.51
l2 n  mn 4n
r2 mn ct 2.51
.ends coil
