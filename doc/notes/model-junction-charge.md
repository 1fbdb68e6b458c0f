# Model: IIP3 off by up to 3.1 dB and an IM3 slope of 3.6 to 5 dB/dB

The first fit of model/lna.va took the junction from a DC sweep of the extracted core's input devices
(a1 to a3) and the emitter network from an AC probe in series with the emitters. Run with
`signoff sim signoff/lna.toml model` on the working tree of this session, before the model's first
commit: tt 2.77 dB from the transistors, slow 3.11 dB (over the model row's 3 dB), and the model's IM3
rose 3.56 dB/dB at tt against the transistors' 2.94, so its cancellation was too deep at -40 dBm.

Cause: the probe measures only what lies outside the device, so the junction's own charge was missing.
An AC run of the junction alone at 2.44 GHz gives 3.79 mS of susceptance (0.247 pF) beside 20.9 mS of
conductance, nearly constant over +-10 mV. A third-order junction also left out the fourth- and
fifth-order terms that remain once a2 and a3 cancel, and the base side, fitted as one tank over the
carrier and the harmonic, read 0.45 ohm at the carrier where the transistors show 1.33 ohm.

Fix, in three steps, each run at tt:
- the junction's charge, fitted from its admittance at the carrier over the same span (q1 to q3), fed
  from the base: error 2.48 dB, slope 3.07;
- the base side as a series resistance and a tank, the tank fitted at the carrier: about 0.2 dB better;
- a4 and a5 from the same fifth-order fit of the DC sweep: slope 2.96.

With all three (the model's first commit), `signoff sim signoff/lna.toml model --corner tt,slow,fast`
gave an error of 1.76 dB at tt, 0.73 dB at slow and 1.55 dB at fast. The model still reads IIP3
about 1.5 dB low at tt and fast; what remains was not traced.
