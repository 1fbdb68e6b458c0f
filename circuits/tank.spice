* Collector tank capacitor

.subckt tank c vss
xct c vss cap_cmim w=24.2u l=24.2u
.ends tank
