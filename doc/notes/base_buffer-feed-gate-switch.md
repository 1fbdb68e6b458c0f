# Base buffer: opening the precharge feed stepped pgate

The seven PTAT copies that feed the replica were switched off at the end of precharge by opening their drains.
Each copy then fell from saturation to zero VSD, and the change in their gate charge lifted pgate by about
30 mV. The PTAT current fell by about 30% for 0.2 us, V_REF dipped from 8.5 to 5.9 mV at tt, and the fast loop
followed it. That was most of the kick at the handover (a copy of benches/wake.sp with node traces, which the
project does not keep).

The copies now take their gates from pgate through a PMOS switch, and a weak PMOS pulls the gates to vdd once
pre falls. Their drain current then dies away on a private node, and pgate holds within 1 mV across the
handover. The switch has little drive when pgate sits near 0.5 V (slow, and ss at 85 C), and with copies of
the mirror's own 80u/2u size their gates lagged pgate by 20 to 40 mV through most of the precharge, so the
base arrived late. The copies are now 40u/1u, a quarter of the gate area, and the wake testbench settles in
0.21, 0.54 and 0.18 us at tt, slow and fast against 0.57, 0.76 and 0.52 us with the long copies.

A wider switch would help the slow corner further, but the operating point is sensitive here. A transmission
gate (NMOS 2u with PMOS 2u to 6u), or a 12u or 16u PMOS, made the operating point fail to converge in 1 to 7
of 90 gm_re mismatch samples (signoff sim at tt, slow and fast with seeds 1 to 3). The 6u PMOS alone converged
in every run. Any change around pregate must be checked with gm_re over several seeds.
