# Mixer load: its own distortion masked the cancellation

The first mixer load had a 1 kohm drain resistor and a resistive divider on the gate. In the two-tone testbench the load, not the input device, set IIP3 at -4.1 dBm (tt, -40 dBm per tone) and -10.4 dBm (ss, 1.08 V, -20 C), and a sweep of gm R_E showed no peak. The drain resistor gave the NMOS a voltage gain of a few, so its gate-drain capacitance fed drain distortion back into the tank. We cut the drain load to about 70 ohm, which is closer to a switching quad's input anyway. That moved tt to +0.8 dBm but left ss at -6.3 dBm, because the divider tracks vdd and left the gate near threshold at the slow corner, where the gate capacitance is most nonlinear. The gate is now set by a diode-connected replica fed from vdd through rhigh, so the device keeps its inversion level over corners (0.56 V at tt, 0.62 V at ss and -20 C, 0.48 V at ff and 85 C). The same runs now give +1.7 dBm at tt and -0.5 dBm at ss. The decks are note_kohm_tt_p40.sp, note_divider_slow_p40.sp and note_final_slow_p40.sp of the block testbench, which the project does not keep.
