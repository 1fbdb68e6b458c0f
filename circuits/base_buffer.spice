* base_buffer: emitter DC regulation loop, C_B and replica precharge

.subckt base_buffer sense b vref pgate pd pdb pre fast vdd vss

* sense low-pass
xrlp sense lpf vss rhigh w=0.5u l=10u
xclp lpf vss cap_cmim w=36u l=36u

* integrator input
* The resistor sets the slow crossover (0.233 / 2 pi R C_I), so the OTA gm does not.
xrint lpf nin vss rhigh w=0.5u l=62u
* 2 pF
xcint b nin cap_cmim w=36.5u l=36.5u
* C_I also closes the OTA and output stage on themselves, with C_I over the input node's capacitance
* as the feedback factor. With the follower's gate alone on nin that local loop had almost no phase
* margin in the slow mode (the note on the buffer's local loop); 7.4 pF here lowers the factor and
* its crossing. The reference input gets the same, so the two inputs stay alike.
xcnin nin vss cap_cmim w=70u l=70u

* reference input, a copy of the sense side
* The input gates leak about 1 nA each, so the reference sees the same 210 kohm.
xrlpr vref lpfr vss rhigh w=0.5u l=10u
xclpr lpfr vss cap_cmim w=36u l=36u
xrintr lpfr nref vss rhigh w=0.5u l=62u
xcref nref vss cap_cmim w=36.5u l=36.5u
xcnref nref vss cap_cmim w=70u l=70u

* fast path, during precharge and trim
* Both inputs are switched alike, so the charge released at the handover is common mode.
xspre vref pre nin vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsfast sense fast nin vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsprer vref pre nref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsfastr vref fast nref vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* input followers
* Each lifts its input by one VSG, 0.20 V at fast and 0.39 V at slow, so the pair can run in weak
* inversion and still keep its drains above the loads' VGS. The wells sit on the followers' own
* sources, which track the gates, so a supply ramp is not coupled into the 210 kohm inputs.
* half the tail's current: twice the length of the other pgate copies, at half their W/L. The two feeds'
* mismatch moves the followers' VSG apart, which is the buffer's offset (the note on the feeds'
* mismatch), and their absolute current sets only a shift common to both inputs.
xfeedin shiftin pgate vdd vdd sg13_lv_pmos w=160u l=4u ng=16 as=46.4p ad=46.4p ps=329.28u pd=329.28u
xfeedref shiftref pgate vdd vdd sg13_lv_pmos w=160u l=4u ng=16 as=46.4p ad=46.4p ps=329.28u pd=329.28u
* W/L 1000 for a low shift at slow. 4000 um2 at L = 2 um for offset: the kit spreads each device's
* length by 2 nm whatever its area, and at L = 1 um that moved the VSG as much as the threshold did.
* Their gates see little of the area, because source and well follow them.
xfollowin vss nin shiftin shiftin sg13_lv_pmos w=2000u l=2u ng=200 as=580p ad=580p ps=4116u pd=4116u
xfollowref vss nref shiftref shiftref sg13_lv_pmos w=2000u l=2u ng=200 as=580p ad=580p ps=4116u pd=4116u

* input stage
xtail tail pgate vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=46.4p ad=46.4p ps=329.28u pd=329.28u
* 1000 um2 for offset. W/L 160 puts the pair's VSG between the tail's headroom at slow and
* the loads' VGS at fast. Body on the tail, not vdd, which would add body effect at slow.
xin1 load shiftin tail tail sg13_lv_pmos w=400u l=2.5u ng=40 as=116p ad=116p ps=823.2u pd=823.2u
xin2 stage shiftref tail tail sg13_lv_pmos w=400u l=2.5u ng=40 as=116p ad=116p ps=823.2u pd=823.2u
* W/L 5, so the diode clears its own VDSsat at ff, 85 C. 2000 um2, because a load's threshold reaches
* the input at half its size (gm of load over pair); larger gates slow the fast mode's settling.
xld1 load load vss vss sg13_lv_nmos w=100u l=20u ng=10 as=29p ad=29p ps=205.8u pd=205.8u
xld2 stage load vss vss sg13_lv_nmos w=100u l=20u ng=10 as=29p ad=29p ps=205.8u pd=205.8u

* cascode bias
* A PMOS diode on ground, 0.51 to 0.65 V over the corners. The tail sits too high for the
* cascode gates at ss, where pbias leaves the replica's cascode little room.
* half the tail's current
xcasfeed casbias pgate vdd vdd sg13_lv_pmos w=80u l=2u ng=8 as=23.2p ad=23.2p ps=164.64u pd=164.64u
xcasbias vss vss casbias casbias sg13_lv_pmos w=100u l=10u ng=10 as=29p ad=29p ps=205.8u pd=205.8u

* output stage
* The pull-up mirrors a third-size copy of the output device whose gate sits on the load node,
* so the stage balances at the load's VGS at every corner. Both are cascoded to take the DIBL
* of the L = 2 um devices out of the match. The copy is drawn 0.2% wide, which centres what is
* left (base current, PMOS mirror) between the slow and fast corners. Their widths are set for the
* load node of the W/L = 5 loads.
xrepout repdrain load vss vss sg13_lv_nmos w=27.05u l=2u ng=3 as=7.845p ad=7.845p ps=55.85u pd=55.85u
xrepcas pbias casbias repdrain vss sg13_lv_nmos w=40u l=0.5u ng=4 as=11.6p ad=11.6p ps=82.32u pd=82.32u
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=80u l=4u ng=8 as=23.2p ad=23.2p ps=164.6u pd=164.6u
xpull b pbias vdd vdd sg13_lv_pmos w=240u l=4u ng=24 as=69.6p ad=69.6p ps=493.9u pd=493.9u
xout outdrain stage vss vss sg13_lv_nmos w=81u l=2u ng=9 as=23.49p ad=23.49p ps=167.2u pd=167.2u
xoutcas b casbias outdrain vss sg13_lv_nmos w=120u l=0.5u ng=12 as=34.8p ad=34.8p ps=246.96u pd=246.96u
* zero for the fast mode; at l = 5 um the fast loop crossed 6 MHz with 16 deg of margin at ff, 1.32 V, -20 C
xrz stage zero vss rhigh w=0.5u l=3.3u
xcc b zero cap_cmim w=64u l=64u

* C_B
xcb1 b vss cap_cmim w=75u l=75u
xcb2 b vss cap_cmim w=75u l=75u
xcb3 b vss cap_cmim w=75u l=75u
xcb4 b vss cap_cmim w=75u l=75u
xcb5 b vss cap_cmim w=75u l=75u

* precharge
* The feed copies are switched at their gates. Opening their drains instead stepped pgate by
* 30 mV and the PTAT current by 30% at the handover. They are short, so the switched gate node
* is small enough to follow pgate through a switch that stays weak at low pgate.
xgatep pregate preb pgate vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.6u pd=12.6u
* weak, so its overlap with the gate switch draws little from pgate
xgateoff pregate pre vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
xpre1 replica pregate vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=23.2p ad=23.2p ps=164.64u pd=164.64u
xpre2 replica pregate vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=23.2p ad=23.2p ps=164.64u pd=164.64u
xpre3 replica pregate vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=23.2p ad=23.2p ps=164.64u pd=164.64u
xpre4 replica pregate vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=23.2p ad=23.2p ps=164.64u pd=164.64u
xpre5 replica pregate vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=23.2p ad=23.2p ps=164.64u pd=164.64u
xpre6 replica pregate vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=23.2p ad=23.2p ps=164.64u pd=164.64u
xpre7 replica pregate vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=23.2p ad=23.2p ps=164.64u pd=164.64u
* 13 uA per Nx, the input device's density with V_REF on top
xqrep1 replica replica vss vss npn13G2 Nx=5
xqrep2 replica replica vss vss npn13G2 Nx=5
xqrep3 replica replica vss vss npn13G2 Nx=5
xqrep4 replica replica vss vss npn13G2 Nx=5
xqrep5 replica replica vss vss npn13G2 Nx=5
xsbasep b preb replica vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u
* NMOS half carries the ramp below 0.5 V
xsbasen b pre replica vss sg13_lv_nmos w=20u l=0.13u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u

* stage hold during precharge
* Both inputs sit at vref, so the balanced stage is exactly the load node. The Miller node is
* held too, or its charge from the base ramp kicks the stage at release.
xshold stage pre load vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xshzero zero pre load vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* precharge inverter
xinvp preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinvn preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* power-down clamps
xclb b pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xcls stage pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xclpbias pbias pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* wire loads
xwb b vss cparasitic c=20f
xwn nin vss cparasitic c=5f
xws stage vss cparasitic c=5f
xwsense sense vss cparasitic c=5f
xwl lpf vss cparasitic c=5f
xwr nref vss cparasitic c=5f

.ends base_buffer
