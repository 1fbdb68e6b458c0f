* enable, PTAT kick and wake timer
.subckt startup en pgate pd pdb pre fast vdd vss

* enable inverters
xpdn pd en vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.43p ad=0.43p ps=4.12u pd=4.12u
xpdp pd en vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.65p ad=0.65p ps=5.64u pd=5.64u
xpdbn pdb pd vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.43p ad=0.43p ps=4.12u pd=4.12u
xpdbp pdb pd vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.65p ad=0.65p ps=5.64u pd=5.64u

* detector and timer bias, one pgate copy into 8 NMOS units
* This copy stays on while enabled. Switching it off after the wake stepped pgate by 5 mV
* and the PTAT current by 5% for 0.2 us, right at the buffer's handover.
xpdetect timerbias pgate vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=46.4p ad=46.4p ps=329.28u pd=329.28u
xnd0 timerbias timerbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnd1 timerbias timerbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnd2 timerbias timerbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnd3 timerbias timerbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnd4 timerbias timerbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnd5 timerbias timerbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnd6 timerbias timerbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnd7 timerbias timerbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* starved while the copy carries under a quarter of its current
xstarvep starved pd vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
xstarven0 starved timerbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xstarven1 starved timerbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xstarveoff starved pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
xrunn running starved vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xrunp running starved vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u

* kick, gated off in power-down
xkgn1 kickgate running vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xkgn2 kickgate pd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xkgp1 kickstack pd vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u
xkgp2 kickgate running kickstack vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u
xkick pgate kickgate vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ slow enough to release before overshoot

* supply good
* The timer may start only when vdd exceeds 1.3 VBE, or on a slow supply ramp it runs before the buffer
* can hold the base. The divider is 13 equal rhigh units, so the ratio holds over corners, and the
* PMOS feeds it only when enabled.
xsgon sgtop pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsgt0 sgtop sgt1 vss rhigh w=0.5u l=9.4u
xsgt1 sgt1 sgt2 vss rhigh w=0.5u l=9.4u
xsgt2 sgt2 sgdiv vss rhigh w=0.5u l=9.4u
xsgb0 sgdiv sgb1 vss rhigh w=0.5u l=9.4u
xsgb1 sgb1 sgb2 vss rhigh w=0.5u l=9.4u
xsgb2 sgb2 sgb3 vss rhigh w=0.5u l=9.4u
xsgb3 sgb3 sgb4 vss rhigh w=0.5u l=9.4u
xsgb4 sgb4 sgb5 vss rhigh w=0.5u l=9.4u
xsgb5 sgb5 sgb6 vss rhigh w=0.5u l=9.4u
xsgb6 sgb6 sgb7 vss rhigh w=0.5u l=9.4u
xsgb7 sgb7 sgb8 vss rhigh w=0.5u l=9.4u
xsgb8 sgb8 sgb9 vss rhigh w=0.5u l=9.4u
xsgb9 sgb9 vss vss rhigh w=0.5u l=9.4u
xsgnpn sgsense sgdiv vss vss npn13G2 Nx=1
* 1/16 unit, 2.9 uA against the npn
xsgref sgsense pgate vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
* held in power-down, where both sides are off and the node would float
xsgoff sgsense pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
xgoodn good sgsense vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xgoodp good sgsense vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u

* waiting = NOR(good, done2): once the timer has run, a supply dip does not restart it
xwaitn1 waiting good vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xwaitn2 waiting done2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xwaitp1 waitstack good vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u
xwaitp2 waiting done2 waitstack vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u

* arm = NOR(pd, waiting)
xarmn1 arm pd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xarmn2 arm waiting vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xarmp1 armstack pd vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u
xarmp2 arm waiting armstack vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u

* Ramps hang from vdd, so they power up in the start state. The series switches
* stack the sinks' leakage in power-down.
xsink1 sinkdrain1 timerbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsink2 sinkdrain2 timerbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xgate1 ramp1 arm sinkdrain1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xgate2 ramp2 arm sinkdrain2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xc1 vdd ramp1 cap_cmim w=50u l=50u $ end of pre
xc2 vdd ramp2 cap_cmim w=66u l=66u $ end of fast
xreset1 ramp1 arm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xreset2 ramp2 arm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xhold1 ramp1 done1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xhold2 ramp2 done2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ramp thresholds
xt1n tripped1 ramp1 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xt1p tripped1 ramp1 vdd vdd sg13_lv_pmos w=1.12u l=0.5u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u
xr1n running1 tripped1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xr1p running1 tripped1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u
xt2n tripped2 ramp2 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xt2p tripped2 ramp2 vdd vdd sg13_lv_pmos w=1.12u l=0.5u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u
xr2n running2 tripped2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xr2p running2 tripped2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u

* done1 = NOR(pd, running1)
xd1n1 done1 pd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xd1n2 done1 running1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xd1p1 done1stack pd vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u
xd1p2 done1 running1 done1stack vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u

* done2 = NOR(pd, running2)
xd2n1 done2 pd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xd2n2 done2 running2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
xd2p1 done2stack pd vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u
xd2p2 done2 running2 done2stack vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.82u pd=2.82u

* pre = NOR(pd, tripped1)
xpren1 pre pd vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.43p ad=0.43p ps=4.12u pd=4.12u
xpren2 pre tripped1 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.43p ad=0.43p ps=4.12u pd=4.12u
xprep1 prestack pd vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.65p ad=0.65p ps=5.64u pd=5.64u
xprep2 pre tripped1 prestack vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.65p ad=0.65p ps=5.64u pd=5.64u

* fast = NOR(pd, running1, tripped2)
xfastn1 fast pd vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.43p ad=0.43p ps=4.12u pd=4.12u
xfastn2 fast running1 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.43p ad=0.43p ps=4.12u pd=4.12u
xfastn3 fast tripped2 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.43p ad=0.43p ps=4.12u pd=4.12u
xfastp1 faststack1 pd vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.65p ad=0.65p ps=5.64u pd=5.64u
xfastp2 faststack2 running1 faststack1 vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.65p ad=0.65p ps=5.64u pd=5.64u
xfastp3 fast tripped2 faststack2 vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.65p ad=0.65p ps=5.64u pd=5.64u

* wire loads
xwpd pd vss cparasitic c=5f
xwpdb pdb vss cparasitic c=5f
xwpre pre vss cparasitic c=5f
xwfast fast vss cparasitic c=5f
xwstarved starved vss cparasitic c=2f
xwkick kickgate vss cparasitic c=2f
xwarm arm vss cparasitic c=2f
xwsgsense sgsense vss cparasitic c=5f
xwsgdiv sgdiv vss cparasitic c=5f

.ends
