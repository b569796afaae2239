* Ormeld tank coil model

.subckt coil p n ct vss

* The kit has no inductor model, so this cell alone uses ideal L, R and C.
* coupled halves, 1 nH differential, Q 10 at 6.3 GHz
Lhalf_p p mid_p 0.3333n
Lhalf_n mid_n n 0.3333n
Khalves Lhalf_p Lhalf_n 0.5
Rhalf_p mid_p ct 1.89
Rhalf_n ct mid_n 1.89

* oxide and substrate at each end
Coxide_p p sub_p 15f
Coxide_n n sub_n 15f
Rsub_p sub_p vss 500
Rsub_n sub_n vss 500

.ends coil
