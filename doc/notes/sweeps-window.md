# Datasheet sweeps: void points at most tone spacings

The first `make sweeps` (on the tree of commit 05b9141) took a window of one period of each spacing (78, 40, 12.5 and 6.25 ns among
them). A window must also hold whole periods of both tones, and 2.44 GHz has whole periods only in
multiples of 25 ns, so those points read IIP3 near -30 dBm and were void. Fix: spacings of 13.3, 20 and
40 MHz take one period of the spacing (75, 50 and 25 ns), and 80 and 160 MHz take 25 ns, which holds
whole periods of every tone and product. In the same run, the model's gm R_E sweep saturated at 1.0
and 1.2 because it solved for gm R_E at 40 MHz, where C_LF shunts R_LF; it now sets gm R_E at DC, as
the gm_re row takes it from the transistors. The second run was stopped before its transistor points
finished, so the sweeps have no recorded result yet.
