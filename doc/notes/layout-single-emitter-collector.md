# Collector via outside the strip of a single-emitter npn13G2

The first `signoff run signoff/lna_core.toml --only drc,lvs` failed V1.c1 at 28 vias, all on the collectors of Qa
and the dummy devices. With Nx = 1 the PCell draws the collector strip 0.24 um tall (y 1.01 to 1.25 um), while
with Nx = 10 it is 0.44 um tall (1.02 to 1.46 um). The script placed the via for the taller strip, so on the single
emitters it stood 85 nm above the metal. Every device in the array now gets Metal1 and Metal2 pads that reach out
past both its collector and base strips, with the vias centred in them, whatever Nx is.
