# Base buffer: the precharge replica ran at the old input device's density

The replica npn was sized for three Nx=10 input devices (23 uA per Nx, with V_REF on top). After the input
device became six instances at the same current, the replica still set the base for the old density, so the
precharge left the base about 17 mV high at tt and 24 mV high at fast, and I_in stood 58% and 71% over its
final value before the handover (a copy of benches/wake.sp with node traces, which the project does not keep).
The replica is now five Nx=5 instances fed by the same seven PTAT copies, 13 uA per Nx. The same testbench
then landed the base within 1.5 mV of its final value at tt, fast, and ss at 1.08 V and 85 C. Five instances
also average the area draws better than two.
