* ideal two-pole amplifier with known supply coupling, for checking the amplifier benches by hand
* gm1 R1 with C1 is the dominant pole; gm2 drives out, whose second pole is C of the bench's load over
* the conductance of R2, RIN, RS and the load; RIN loads the feedback node; RS couples VDD to out,
* and R2, RIN and the first stage return to VSS.
.subckt laven_opamp inp inn out vdd vss
G1 vss n1 inp inn 1m
R1 n1 vss 7meg
C1 n1 vss 300p
G2 vss out n1 vss 10m
R2 out vss 10k
RIN inn vss 2k
RS vdd out 20k
.ends laven_opamp
