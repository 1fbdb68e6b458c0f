# Two-tone transient: 5 ps steps leave a numerical floor near the IM3 bins

ngspice takes adaptive steps under the 5 ps maximum, so the samples are not on a uniform grid. Linear interpolation onto 5 ps, or a trapezoid Fourier integral on the raw points, leaves a floor 70 to 75 dB below the tones at -30 dBm per tone. With the IM3 products only 60 to 65 dB down, that floor moved IIP3 by 1 to 1.5 dB at tt and at the fast corner (0.97 dBm at 5 ps against 2.24 dBm at 1 ps). At -45 dBm per tone the floor swamps the products (IIP3 reads -15.3 dBm at 5 ps and +1.8 dBm at 1 ps). A 1 ps maximum step with reltol=1e-6 puts the IM5 bins more than 130 dB below the tones, and interpolated and raw integration then agree. The decks are tt_tt_p30_5ps.sp, tt_tt_p30_1ps.sp, tt_floor_p45_5ps.sp and tt_floor_p45_1ps.sp of the block testbench, which the project does not keep.

The project's two_tone testbench later moved to a 2 ps cap and two levels, because the 5 ps step still
left a floor at low levels (see the note on the step floor).
