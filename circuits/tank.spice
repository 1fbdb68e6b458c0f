* Collector tank capacitor

.subckt tank c vss
xct c vss cap_cmim w=25u l=25u
.ends tank
