* Centre-tapped tank coil
.subckt coil outp outn ct vdd vss
* The coil is not part of the drawn cell, so ideal L, R and C model it here.

* winding halves
l_half_p outp mid_p 1n
r_half_p mid_p ct 1.97
l_half_n outn mid_n 1n
r_half_n mid_n ct 1.97

* oxide and substrate at each end
c_ox_p outp sub_p 30f
r_sub_p sub_p vss 100
c_ox_n outn sub_n 30f
r_sub_n sub_n vss 100
.ends coil
