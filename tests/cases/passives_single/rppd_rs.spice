* rppd_rs stand-in: 205 kOhm between R1 and R2, and a leak of the body to VSS that the bench must not read
.subckt rppd_rs R1 R2 VSS
RS R1 R2 205k
RLEAK R2 VSS 1g
.ends rppd_rs
