* Collector tank capacitor

.subckt tank c vss
xct c esr cap_cmim w=24.2u l=24.2u
* About 1.2 ohm in series damps the output above the band, where the capacitor alone
* leaves |S22| near 0.99 and mu barely over 1.
xrt esr vss vss rsil w=10u l=0.5u
.ends tank
