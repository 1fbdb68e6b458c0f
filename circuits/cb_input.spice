* Common-base input stage

.subckt cb_input rfin e ch b c vss

* input device
* Six instances halve re, so its share of R_E swings less with the HBT corner and temperature.
xq1 c b e vss npn13G2 Nx=10
xq2 c b e vss npn13G2 Nx=10
xq3 c b e vss npn13G2 Nx=10
xq4 c b e vss npn13G2 Nx=10
xq5 c b e vss npn13G2 Nx=10
xq6 c b e vss npn13G2 Nx=10

* coupling cap
* Top plate on the emitter to keep the bottom plate's substrate load on the pad side.
xcc e rfin cap_cmim w=73u l=73u

* baseband emitter resistor
xre1 ch vss vss rsil w=2u l=7u
xre2 ch vss vss rsil w=2u l=7u

* choke trim
xce1 ch vss cap_cmim w=68u l=68u
xce2 ch vss cap_cmim w=68u l=68u
xce3 ch vss cap_cmim w=68u l=68u
xce4 ch vss cap_cmim w=68u l=68u
xce5 ch vss cap_cmim w=68u l=68u

.ends cb_input
