* stand-in for rppd_array cut off before its end
.subckt rppd_array RA1 RA2 RB1 RB2 VSS
RA RA1 RA2 10.1k
RB RB1
