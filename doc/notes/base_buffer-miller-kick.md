# Base buffer: Miller node kicked the output stage at the end of precharge

During precharge the output stage's gate was held, but the node between C_C and R_Z was not. The base ramp charged C_C through R_Z, and 7 uA was still flowing through R_Z when pre fell. That current landed on the stage node at release, turned the output device on hard and dropped I_in to 0.12 mA before the fast loop recovered. We now hold the R_Z node to the same replica diode as the stage node, which removed the kick. The deck is wake.sp of the block testbench, which the project does not keep.
