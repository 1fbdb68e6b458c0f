# Arrayed vias off the 5 nm grid

The first `signoff run signoff/lna_core.toml --only drc,lvs` reported 288 Via2 shapes off the 5 nm drawing grid.
The via arrays centre their vias on a fraction of the rectangle they fill, so the 0.095 um half widths landed on
odd nanometres. The arrays now put every via centre on the 5 nm grid, so both edges of a 0.19 um via land on it
too, and the script rounds every coordinate it writes to the same grid.
