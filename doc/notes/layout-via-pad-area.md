# Via landing pads under the Metal2 minimum area

The first `signoff run signoff/lna_core.toml --only drc,lvs` failed M2.d in 68 places. The via stacks landed on
0.3 by 0.3 um pads (0.09 um2), while Metal2 and up need 0.144 um2. Every landing pad of Metal2 to Metal4 is now
0.3 um wide and 0.5 um tall, so the 0.51 um strip pitch of the 0.13 um devices keeps its 0.21 um
spaces. The single-strip pads of the MOS devices and the resistor pads were widened the same way.
