# A strong kick overshoots the PTAT current

With the kick NMOS at w=2u l=0.5u, pgate fell by 0.5 V in about 10 ns. The detector's release path (copy, NMOS diode, starved node, inverter, NOR) was slower than that, so pgate was already far below its final value when the kick let go. The PTAT current peaked at 2.3 times its final value and settled only after 0.19 us (wake_tt.sp of the block testbench, which the project does not keep, with a tail of 4 units). A w=1u l=1u kick gives a slower edge and the detector releases at about 60% of the final current. The error amplifier then finishes without overshoot. A 0.5 pF cmim on the Qa node evens the charging of the two branches. Without it the amplifier pulled pgate past its final value while the Qb side lagged.
