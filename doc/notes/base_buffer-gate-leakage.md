# Base buffer: input gate leakage through the sense resistors

Each 1000 um2 input gate leaks about 1.1 nA at tt and about 3 nA at ff and 85 C. Through the 210 kohm sense path that was a 0.23 mV error at tt, about 3% of V_REF. We gave the reference input an identical resistor and capacitor path and switch it in step with the sense side, so the drops cancel and the fast-mode switches release their charge as common mode. The residual difference is under 0.1 mV at ff and 85 C. The decks are op.sp and op_ff.sp of the block testbench, which the project does not keep.
