* delta-VBE PTAT core with error amplifier
* Written by ptat_core.tcl; edit that script, not this file.
.subckt ptat_core ea pgate vref pd pdb vdd vss

* branch mirrors and reference copy
xpa na pgate vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=46.4p ad=46.4p ps=329.28u pd=329.28u
xpb nb pgate vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=46.4p ad=46.4p ps=329.28u pd=329.28u
xpref vref pgate vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=46.4p ad=46.4p ps=329.28u pd=329.28u

* Qa, 24 x Nx 1
xqa0 na na vss vss npn13G2 Nx=1
xqa1 na na vss vss npn13G2 Nx=1
xqa2 na na vss vss npn13G2 Nx=1
xqa3 na na vss vss npn13G2 Nx=1
xqa4 na na vss vss npn13G2 Nx=1
xqa5 na na vss vss npn13G2 Nx=1
xqa6 na na vss vss npn13G2 Nx=1
xqa7 na na vss vss npn13G2 Nx=1
xqa8 na na vss vss npn13G2 Nx=1
xqa9 na na vss vss npn13G2 Nx=1
xqa10 na na vss vss npn13G2 Nx=1
xqa11 na na vss vss npn13G2 Nx=1
xqa12 na na vss vss npn13G2 Nx=1
xqa13 na na vss vss npn13G2 Nx=1
xqa14 na na vss vss npn13G2 Nx=1
xqa15 na na vss vss npn13G2 Nx=1
xqa16 na na vss vss npn13G2 Nx=1
xqa17 na na vss vss npn13G2 Nx=1
xqa18 na na vss vss npn13G2 Nx=1
xqa19 na na vss vss npn13G2 Nx=1
xqa20 na na vss vss npn13G2 Nx=1
xqa21 na na vss vss npn13G2 Nx=1
xqa22 na na vss vss npn13G2 Nx=1
xqa23 na na vss vss npn13G2 Nx=1

* Qb, 48 x Nx 10
xqb0 nq nq vss vss npn13G2 Nx=10
xqb1 nq nq vss vss npn13G2 Nx=10
xqb2 nq nq vss vss npn13G2 Nx=10
xqb3 nq nq vss vss npn13G2 Nx=10
xqb4 nq nq vss vss npn13G2 Nx=10
xqb5 nq nq vss vss npn13G2 Nx=10
xqb6 nq nq vss vss npn13G2 Nx=10
xqb7 nq nq vss vss npn13G2 Nx=10
xqb8 nq nq vss vss npn13G2 Nx=10
xqb9 nq nq vss vss npn13G2 Nx=10
xqb10 nq nq vss vss npn13G2 Nx=10
xqb11 nq nq vss vss npn13G2 Nx=10
xqb12 nq nq vss vss npn13G2 Nx=10
xqb13 nq nq vss vss npn13G2 Nx=10
xqb14 nq nq vss vss npn13G2 Nx=10
xqb15 nq nq vss vss npn13G2 Nx=10
xqb16 nq nq vss vss npn13G2 Nx=10
xqb17 nq nq vss vss npn13G2 Nx=10
xqb18 nq nq vss vss npn13G2 Nx=10
xqb19 nq nq vss vss npn13G2 Nx=10
xqb20 nq nq vss vss npn13G2 Nx=10
xqb21 nq nq vss vss npn13G2 Nx=10
xqb22 nq nq vss vss npn13G2 Nx=10
xqb23 nq nq vss vss npn13G2 Nx=10
xqb24 nq nq vss vss npn13G2 Nx=10
xqb25 nq nq vss vss npn13G2 Nx=10
xqb26 nq nq vss vss npn13G2 Nx=10
xqb27 nq nq vss vss npn13G2 Nx=10
xqb28 nq nq vss vss npn13G2 Nx=10
xqb29 nq nq vss vss npn13G2 Nx=10
xqb30 nq nq vss vss npn13G2 Nx=10
xqb31 nq nq vss vss npn13G2 Nx=10
xqb32 nq nq vss vss npn13G2 Nx=10
xqb33 nq nq vss vss npn13G2 Nx=10
xqb34 nq nq vss vss npn13G2 Nx=10
xqb35 nq nq vss vss npn13G2 Nx=10
xqb36 nq nq vss vss npn13G2 Nx=10
xqb37 nq nq vss vss npn13G2 Nx=10
xqb38 nq nq vss vss npn13G2 Nx=10
xqb39 nq nq vss vss npn13G2 Nx=10
xqb40 nq nq vss vss npn13G2 Nx=10
xqb41 nq nq vss vss npn13G2 Nx=10
xqb42 nq nq vss vss npn13G2 Nx=10
xqb43 nq nq vss vss npn13G2 Nx=10
xqb44 nq nq vss vss npn13G2 Nx=10
xqb45 nq nq vss vss npn13G2 Nx=10
xqb46 nq nq vss vss npn13G2 Nx=10
xqb47 nq nq vss vss npn13G2 Nx=10

* R_PTAT, 55 units, about 48 uA
xrp0 nb rp1 vss rsil w=2u l=7u
xrp1 rp1 rp2 vss rsil w=2u l=7u
xrp2 rp2 rp3 vss rsil w=2u l=7u
xrp3 rp3 rp4 vss rsil w=2u l=7u
xrp4 rp4 rp5 vss rsil w=2u l=7u
xrp5 rp5 rp6 vss rsil w=2u l=7u
xrp6 rp6 rp7 vss rsil w=2u l=7u
xrp7 rp7 rp8 vss rsil w=2u l=7u
xrp8 rp8 rp9 vss rsil w=2u l=7u
xrp9 rp9 rp10 vss rsil w=2u l=7u
xrp10 rp10 rp11 vss rsil w=2u l=7u
xrp11 rp11 rp12 vss rsil w=2u l=7u
xrp12 rp12 rp13 vss rsil w=2u l=7u
xrp13 rp13 rp14 vss rsil w=2u l=7u
xrp14 rp14 rp15 vss rsil w=2u l=7u
xrp15 rp15 rp16 vss rsil w=2u l=7u
xrp16 rp16 rp17 vss rsil w=2u l=7u
xrp17 rp17 rp18 vss rsil w=2u l=7u
xrp18 rp18 rp19 vss rsil w=2u l=7u
xrp19 rp19 rp20 vss rsil w=2u l=7u
xrp20 rp20 rp21 vss rsil w=2u l=7u
xrp21 rp21 rp22 vss rsil w=2u l=7u
xrp22 rp22 rp23 vss rsil w=2u l=7u
xrp23 rp23 rp24 vss rsil w=2u l=7u
xrp24 rp24 rp25 vss rsil w=2u l=7u
xrp25 rp25 rp26 vss rsil w=2u l=7u
xrp26 rp26 rp27 vss rsil w=2u l=7u
xrp27 rp27 rp28 vss rsil w=2u l=7u
xrp28 rp28 rp29 vss rsil w=2u l=7u
xrp29 rp29 rp30 vss rsil w=2u l=7u
xrp30 rp30 rp31 vss rsil w=2u l=7u
xrp31 rp31 rp32 vss rsil w=2u l=7u
xrp32 rp32 rp33 vss rsil w=2u l=7u
xrp33 rp33 rp34 vss rsil w=2u l=7u
xrp34 rp34 rp35 vss rsil w=2u l=7u
xrp35 rp35 rp36 vss rsil w=2u l=7u
xrp36 rp36 rp37 vss rsil w=2u l=7u
xrp37 rp37 rp38 vss rsil w=2u l=7u
xrp38 rp38 rp39 vss rsil w=2u l=7u
xrp39 rp39 rp40 vss rsil w=2u l=7u
xrp40 rp40 rp41 vss rsil w=2u l=7u
xrp41 rp41 rp42 vss rsil w=2u l=7u
xrp42 rp42 rp43 vss rsil w=2u l=7u
xrp43 rp43 rp44 vss rsil w=2u l=7u
xrp44 rp44 rp45 vss rsil w=2u l=7u
xrp45 rp45 rp46 vss rsil w=2u l=7u
xrp46 rp46 rp47 vss rsil w=2u l=7u
xrp47 rp47 rp48 vss rsil w=2u l=7u
xrp48 rp48 rp49 vss rsil w=2u l=7u
xrp49 rp49 rp50 vss rsil w=2u l=7u
xrp50 rp50 rp51 vss rsil w=2u l=7u
xrp51 rp51 rp52 vss rsil w=2u l=7u
xrp52 rp52 rp53 vss rsil w=2u l=7u
xrp53 rp53 rp54 vss rsil w=2u l=7u
xrp54 rp54 nq vss rsil w=2u l=7u

* R_REF, 6 units, vref about 8.5 mV
xrr0 vref rr1 vss rsil w=2u l=7u
xrr1 rr1 rr2 vss rsil w=2u l=7u
xrr2 rr2 rr3 vss rsil w=2u l=7u
xrr3 rr3 rr4 vss rsil w=2u l=7u
xrr4 rr4 rr5 vss rsil w=2u l=7u
xrr5 rr5 vss vss rsil w=2u l=7u

* error amplifier, Qb side on the diode half
* 440 um2 each, because the offset adds straight to delta-VBE. W/L 4.4 sets the pair's VGS between two
* limits: low enough at ff, 85 C for the tail units to stay saturated under Qa's VBE, and high enough
* at ss, -20 C for xm2, whose drain sits at pgate.
xm1 mirror nb tail vss sg13_lv_nmos w=44u l=10u ng=4 as=12.76p ad=12.76p ps=90.32u pd=90.32u
xm2 ea na tail vss sg13_lv_nmos w=44u l=10u ng=4 as=12.76p ad=12.76p ps=90.32u pd=90.32u
* unit density, so the mirror node sits at pgate's level
xml1 mirror mirror vdd vdd sg13_lv_pmos w=120u l=2u ng=12 as=34.8p ad=34.8p ps=246.96u pd=246.96u
xml2 ea mirror vdd vdd sg13_lv_pmos w=120u l=2u ng=12 as=34.8p ad=34.8p ps=246.96u pd=246.96u

* tail from a pgate copy, 2:3
xptail tailbias pgate vdd vdd sg13_lv_pmos w=160u l=2u ng=16 as=46.4p ad=46.4p ps=329.28u pd=329.28u
xnb1 tailbias tailbias vss vss sg13_lv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=41.16u pd=41.16u
xnb2 tailbias tailbias vss vss sg13_lv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=41.16u pd=41.16u
xnt0 tail tailbias tailfoot vss sg13_lv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=41.16u pd=41.16u
xnt1 tail tailbias tailfoot vss sg13_lv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=41.16u pd=41.16u
xnt2 tail tailbias tailfoot vss sg13_lv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=41.16u pd=41.16u
xtailon tailfoot pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u

* start-up balance
* about 0.5 pF, evens the charging of the two branches, so the amplifier does not overshoot
xcna na vss cap_cmim w=18u l=18u

* power-down clamps
xoffea ea pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xoffpg pgate pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xofftail tailbias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* Grounding both branch nodes in power-down keeps the input pair off, because the tail
* devices leak several hundred nA at ff, 85 C.
xoffna na pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
xoffnb nb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u

.ends ptat_core
