* Common-base input stage

.subckt cb_input rfin e ch b c vss

* input device
* Six instances halve re, so its share of R_E swings less with the HBT corner and temperature.
xq1 c bi e vss npn13G2 Nx=10
xq2 c bi e vss npn13G2 Nx=10
xq3 c bi e vss npn13G2 Nx=10
xq4 c bi e vss npn13G2 Nx=10
xq5 c bi e vss npn13G2 Nx=10
xq6 c bi e vss npn13G2 Nx=10

* local base bypass
* The base reaches C_B in the buffer over a wire whose inductance would leave mu under 1 near
* 10 to 20 GHz, so the base is grounded here and fed through about 20 ohm, which damps the
* bypass against that wire.
xrb b bi vss rsil w=2u l=5u
* four units of 5.1 pF, under the kit's largest MIM
xcb1 bi vss cap_cmim w=58u l=58u
xcb2 bi vss cap_cmim w=58u l=58u
xcb3 bi vss cap_cmim w=58u l=58u
xcb4 bi vss cap_cmim w=58u l=58u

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
