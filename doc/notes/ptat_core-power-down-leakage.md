# Error-amplifier path leaks in power-down at ff, 85 C

In power-down, ea is pulled to vdd while the branch nodes sat at 0.25 to 0.35 V. The input pair stayed slightly on, and the wide tail NMOS devices leaked with their gates at 0 V. The core drew 611 nA at ff, 1.32 V, 85 C (pd_ff.sp of the block testbench, which the project does not keep, before the fix). Grounding na and nb on pd and adding a series NMOS switch (gate on pdb) under the tail devices brought it to 52 nA. Most of what is left is the sub-threshold leakage of the four PMOS units, at about 7 nA each, plus the kick NMOS (12 nA) through the pgate clamp.
