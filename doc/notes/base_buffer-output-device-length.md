# Base buffer: output device length trades fast-mode phase margin against corner offset

The first stage has only about 35 of gain because the NMOS loads sit at 0.27 V drain. Any difference between the output device's VGS and the load's VGS therefore appears at the input divided by 35. With an L = 2 um output device the difference moves from -12 mV (ff, 85 C) to +14 mV (ss, -20 C), which moves the emitter voltage by -4.8% and +4.7%. An L = 5 um device tracks the loads three times better but its gate capacitance cut the fast-mode phase margin to 37 degrees or less. We kept L = 2 um for the first cut. The corner offset was later removed by biasing the pull-up from a replica of the output device (see the note on the systematic offset). The decks are c5_*.sp, op_ss.sp, op_ff.sp and the loop_m5r*.sp variants of the block testbench, which the project does not keep.
