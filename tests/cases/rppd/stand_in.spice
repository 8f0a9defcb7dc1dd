* stand-in for rppd_array: ideal resistors, RA 1 % above RB

.subckt rppd_array RA1 RA2 RB1 RB2 VSS
RA RA1 RA2 10.1k
RB RB1 RB2 10k
.ends rppd_array
