# Stability factor close to 1 above the band

mu stayed above 1 but only just: its minimum was 1.007 to 1.009 at 19 to 20 GHz, and 1.0064 at slow
once the core was extracted. There the tank capacitor is nearly a short, so |S22| was 0.993 with |S12|
near 0.01 (ac testbench with extra measures, at tt on the extracted core, a copy that the project does
not keep). Without loss at the output any reverse transmission takes mu towards 1.

The tank capacitor now has about 1.2 ohm of rsil in series (w = 10 um, l = 0.5 um). At 20 GHz |S22|
falls to 0.95 to 0.97 and mu to 1.035 to 1.05, and the least mu over 0.1 to 20 GHz is 1.0125, at the
low end of the range, at tt, slow and fast. The resistor costs about 0.8 dB of gain at the band edge.
