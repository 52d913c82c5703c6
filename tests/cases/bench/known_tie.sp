* known_tie.sp    stand-in tie-high: 1 kOhm from VDD to HI
.subckt uvr_tiehi HI VDD VSS
R1 HI VDD 1k
.ends
