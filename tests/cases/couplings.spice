* coupling capacitors as Magic writes them, some split over continuation lines
.subckt integrator1 vssa sump sumn c1p c1n
X0 sump c1p cap_cmim l=9.1u w=9.1u
C0 sump c1p 2.5e-15
C1 c1n
+ sumn 2.5f
C2 sump c1n 1.0e-15
C3 c1n sump
+ 0.25e-15
C4 sumn c1p c=1.2f
C5 sump vssa 3e-15
.ends integrator1
