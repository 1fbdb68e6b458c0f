# Gate contacts of the 0.13 um clamps stood out of their Metal1

The first `signoff run signoff/lna_core.toml --only drc,lvs` failed Cnt.h, M1.c and M1.c1 at six contacts, one on
each 0.13 um clamp and switch gate. The script centres the poly contacts on each gate and ended the Metal1 gate bar
at the right edge of the last gate. A 0.16 um contact on a 0.13 um gate overhangs that edge by 15 nm. The bar now
runs 0.15 um past the last gate, which also gives the contact its 0.05 um end enclosure.
