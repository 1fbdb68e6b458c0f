# Base buffer: precharge stalled behind a PMOS switch

The first precharge path joined the replica node to the base through a PMOS switch alone. While the base was below about 0.5 V that switch had almost no gate drive, so the base crawled and reached only 0.65 to 0.68 V by the end of precharge, and the fast mode could not recover the rest in time. We replaced it with a transmission gate (NMOS 20 um, PMOS 40 um), and the base now reaches 0.748 V by 0.35 us at tt. The deck is wake.sp of the block testbench, which the project does not keep.
