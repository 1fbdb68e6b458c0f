# Input devices' bases left apart in the first layout

The first `signoff extract signoff/lna_core.toml lna_core` on the drawn core found 7 npn13G2 groups against 3 in
the schematic, with the bases of four input devices on nets of their own. Each npn13G2 PCell draws its base as a
separate Metal1 strip, and the script joined only the strip of the first device in each row to the base port. The
base strip is now one Metal1 bus along each row, and the two rows meet at the left end, where b is labelled. The
next extraction matched.
