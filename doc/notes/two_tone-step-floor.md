# Two-tone IIP3 fell at low tone levels because of the 5 ps step

With a 5 ps cap on the transient step, the two_tone testbench read an IIP3 that fell as the tones got
quieter (at tt with three input devices, -0.9 dBm at -40 dBm per tone against +4.8 dBm at -25 dBm), and the
IM3 products grew only about 2.2 dB/dB. The excess stayed 75 to 80 dB under the tones whatever their level,
so it grew with the tones and not with their cube, and it was there in a later window too.

The cause is the step control, not the circuit. With trtol=1 the local truncation error often cut the step
under the 5 ps cap, and how often followed the 40 MHz beat of the two tones. The integration error then
carries the beat and puts sidebands of each tone on the IM3 bins. With the step held at its cap it is
uniform and the floor goes. At tt with six input devices and -40 dBm per tone, copies of the deck read
-5.01 dBm at a 5 ps cap, +0.83 dBm at 2 ps, +0.84 dBm at 1 ps, and +0.84 dBm at 1 ps with reltol=1e-5;
at -30 dBm, +1.31 dBm at 2 ps and +1.33 dBm at 1 ps (scratch decks the project does not keep).

The testbench now caps the step at 2 ps and runs two levels 10 dB apart (-40 and -30 dBm per tone). It
prints both IIP3 figures and the IM3 slope, and judges the worse level. At tt the slope reads 2.9 dB/dB.
