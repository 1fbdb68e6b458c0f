* base_buffer: emitter DC regulation loop, C_B and replica precharge

.subckt base_buffer sense b vref pgate pd pdb pre fast vdd vss

* sense low-pass
xrlp sense lpf vss rhigh w=0.5u l=10u
xclp lpf vss cap_cmim w=36u l=36u

* integrator input
* The resistor sets the slow crossover (0.233 / 2 pi R C_I), so the OTA gm does not.
xrint lpf nin vss rhigh w=0.5u l=62u
* 2 pF, about a fifth of the input node
xcint b nin cap_cmim w=36.5u l=36.5u

* reference input, a copy of the sense side
* The input gates leak about 1 nA each, so the reference sees the same 210 kohm.
xrlpr vref lpfr vss rhigh w=0.5u l=10u
xclpr lpfr vss cap_cmim w=36u l=36u
xrintr lpfr nref vss rhigh w=0.5u l=62u
xcref nref vss cap_cmim w=36.5u l=36.5u

* fast path, during precharge and trim
* Both inputs are switched alike, so the charge released at the handover is common mode.
xspre vref pre nin vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsfast sense fast nin vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsprer vref pre nref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsfastr vref fast nref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* input stage
xtail tail pgate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u
* 1000 um2 for offset. Body on the tail, not vdd: its gate-body capacitance to a
* ramping vdd put mismatched steps on the two 210 kohm inputs.
xin1 load nin tail tail sg13_lv_pmos w=200u l=5u ng=20 as=58p ad=58p ps=411.6u pd=411.6u
xin2 stage nref tail tail sg13_lv_pmos w=200u l=5u ng=20 as=58p ad=58p ps=411.6u pd=411.6u
* 0.27 V, under the pair's drain limit
xld1 load load vss vss sg13_lv_nmos w=100u l=10u ng=10 as=29p ad=29p ps=205.8u pd=205.8u
xld2 stage load vss vss sg13_lv_nmos w=100u l=10u ng=10 as=29p ad=29p ps=205.8u pd=205.8u

* output stage
xpull b pgate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u
* sits at the load's VGS at 46 uA
xout b stage vss vss sg13_lv_nmos w=54u l=2u ng=6 as=15.66p ad=15.66p ps=111.5u pd=111.5u
* 15 kohm, zero near 3 MHz for the fast mode
xrz stage zero vss rhigh w=0.5u l=5u
xcc b zero cap_cmim w=48u l=48u

* C_B
xcb1 b vss cap_cmim w=75u l=75u
xcb2 b vss cap_cmim w=75u l=75u
xcb3 b vss cap_cmim w=75u l=75u
xcb4 b vss cap_cmim w=75u l=75u
xcb5 b vss cap_cmim w=75u l=75u

* precharge
* The replica is two instances, so their area draws average.
xpre1 feed pgate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u
xpre2 feed pgate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u
xpre3 feed pgate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u
xpre4 feed pgate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u
xpre5 feed pgate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u
xpre6 feed pgate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u
* 7 x 46 uA, base within 2 mV by 0.35 us
xpre7 feed pgate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u
xsfeed replica preb feed vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u
* 23 uA per Nx, as in Q_in plus V_REF
xqrep1 replica replica vss vss npn13G2 Nx=7
xqrep2 replica replica vss vss npn13G2 Nx=7
xsbasep b preb replica vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u
* NMOS half carries the ramp below 0.5 V
xsbasen b pre replica vss sg13_lv_nmos w=20u l=0.13u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u

* stage hold during precharge
* The Miller node is held too, otherwise its charge from the base ramp kicks the stage at release.
xhold hfeed pgate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u
xshfeed hdiode preb hfeed vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* output device's VGS at a 0.75 V drain
xhdiode hdiode hdiode vss vss sg13_lv_nmos w=76u l=2u ng=8 as=22p ad=22p ps=157u pd=157u
xshold stage pre hdiode vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xshzero zero pre hdiode vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* precharge inverter
xinvp preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinvn preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* power-down clamps
xclb b pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xcls stage pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* wire loads
xwb b vss cparasitic c=20f
xwn nin vss cparasitic c=5f
xws stage vss cparasitic c=5f
xwsense sense vss cparasitic c=5f
xwl lpf vss cparasitic c=5f
xwr nref vss cparasitic c=5f

.ends base_buffer
