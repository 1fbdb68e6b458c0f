# TopVia1 pairs too close on the cap tabs

The first `signoff run signoff/lna_core.toml --only drc,lvs` failed TV1.b at the six capacitor tabs under C_E and
the na cap. Each tab carried two TopVia1 at 0.8 um centres, which leaves 0.38 um between them against 0.42 um. The
centres are now 0.9 um apart, still inside the Metal5 strip with 0.1 um to spare.
