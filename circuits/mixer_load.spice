* Mixer transconductor input, bench load

.subckt mixer_load in vdd vss

* coupling
xcin in gate cap_cmim w=18u l=18u

* gate bias
* A diode replica sets the gate, so the input device keeps its inversion level over corners.
* A plain divider left it near threshold at ss and -20 C, where its gate capacitance distorted the tank.
xrfeed vdd bias vss rhigh w=1u l=40u
xmb bias bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrgate bias gate vss rhigh w=0.5u l=20u

* transconductor
xmn drain gate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=42.3u pd=42.3u
* A low drain load stands in for the switching quad. A kilohm here put Miller distortion
* from the gate capacitance back into the tank.
xrd vdd drain vss rppd w=4u l=1u

* wire loads
xwg gate vss cparasitic c=5f
xwd drain vss cparasitic c=5f

.ends mixer_load
