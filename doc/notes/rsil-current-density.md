# R_E units and the rsil current-density warning

Runs of the first cut printed "Irb current density is greater than specified by jmax" for the two R_E
units in some samples, for example sample 9 of the gm_re testbench at tt. The message comes from the
r3_cmc model's own check during the operating-point iterations, and each time it is followed by "The
temperature limiting function received NaN", so it is raised by an iterate that is far from the solution.
At the solution each unit carries 0.28 mA at tt and 0.33 mA at the slow corner, 0.14 to 0.17 mA per um of
width, against the model's jmax default of 100 A/um.

The kit's own rule is in the process specification (Rsil): its maximum current density is limited by the
contacts, and a contact is rated 0.3 mA. The rsil PCell at w = 2 um closes each end with one contact bar
1.86 um long. The kit gives no rating for a bar, so we count it as the six single contacts that the PCell
puts at the same width when it draws dots (1.8 mA), against 0.33 mA at the slow corner. Metal1 over the
bar is 1.96 um wide (2 mA at 1 mA/um). The layout now drops two Via1 and two Via2 on each R_E pad, so
each via carries at most 0.17 mA against its 0.4 mA rating. R_E, R_REF and R_PTAT keep their one unit
size (w = 2 um, l = 7 um).
