* Off-core coils, lumped at Q 10 for 2.44 GHz

* RF choke
.subckt coil_ch a b
lcoil a mid 13n
rdc mid b 0.8
* Shunt loss sets Q 10 together with the series loss. A series-only model would add 20 ohm to R_E.
rpar a b 2076
.ends coil_ch

* Tank coil
.subckt coil_t a b
lcoil a mid 4n
rdc mid b 0.3
rpar a b 645
.ends coil_t
