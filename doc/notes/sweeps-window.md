# Datasheet sweeps: void points at most tone spacings

The first `make sweeps` (on the tree of commit 05b9141) took a window of one period of each spacing (78, 40, 12.5 and 6.25 ns among
them). A window must also hold whole periods of both tones, and 2.44 GHz has whole periods only in
multiples of 25 ns, so those points read IIP3 near -30 dBm and were void. Fix: spacings of 13.3, 20 and
40 MHz take one period of the spacing (75, 50 and 25 ns), and 80 and 160 MHz take 25 ns, which holds
whole periods of every tone and product. In the same run, the model's gm R_E sweep saturated at 1.0
and 1.2 because it solved for gm R_E at 40 MHz, where C_LF shunts R_LF; it now sets gm R_E at DC, as
the gm_re row takes it from the transistors. The second run was stopped before its transistor points
finished, so the sweeps have no recorded result yet.

A run on the tree of f652594 (2026-12-24, from 16:49 UTC) voided two more kinds of point. At 13.3 MHz
the tones and the ac points were written with six digits, so the lower tone sat 3 kHz off and its gain
was not found at the IM3 frequency; they are now written with ten. The model's power points at -25 dBm
per tone and louder failed the testbenches' 0.05 mV base-drift check (0.06 and 0.17 mV), because the
rectified junction current moves the model's loop node. The sweeps now keep such points with their
drift in the tables, up to 1 mV, and the testbenches keep their 0.05 mV. A first try at e384e91 stopped at once, because it
started the fits from build/sweeps, where signoff finds no configuration; they now start from the
project's root. The run of make sweeps on
commit 1ea275e (17:25 to 18:06 UTC) then ran every point, the spacing points at every corner. The
model's loop node moved by up to 0.35 mV at -14 dBm per tone there. The slow corner's out-of-band pair
at 160 MHz reads -4.04 dBm, under -3 dBm, while its in-band pairs hold -2.58 dBm or more (doc/datasheet.md).
