# Testbenches lost the input devices once the core was extracted

With the layout key set, every testbench that probed @q.xlna.xcore.xin.xq1.qnpn13g2 stopped with "no such
device or model name" (gm_re at tt on the extracted core). signoff keeps a drawn npn13G2's schematic name only
where it is alone on its nets, and the six input devices are in parallel, so the extraction numbers them
(x266 to x271 in that run). The wake and ramp testbenches now take I_in from the tank coil's current, which
needs no device name. gm_re needs each device's gm and model card, so it runs as a command that finds the
npn13G2 instances on the core's c, b and e ports in signoff's netlist and writes them into the deck. The R_E
sweep alters R_E and R_REF unit by unit, whose names the extraction also drops, so it runs on the core's
schematic.
