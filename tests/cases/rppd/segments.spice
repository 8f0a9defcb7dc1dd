* stand-in for rppd_array from the kit's rppd, as the schematic: four 0.5 um by 7.5 um segments in series each

.subckt rppd_array RA1 RA2 RB1 RB2 VSS
XRA_1 RA1 A1 VSS rppd w=0.5e-6 l=7.5e-6 m=1 b=0
XRA_2 A1 A2 VSS rppd w=0.5e-6 l=7.5e-6 m=1 b=0
XRA_3 A2 A3 VSS rppd w=0.5e-6 l=7.5e-6 m=1 b=0
XRA_4 A3 RA2 VSS rppd w=0.5e-6 l=7.5e-6 m=1 b=0
XRB_1 RB1 B1 VSS rppd w=0.5e-6 l=7.5e-6 m=1 b=0
XRB_2 B1 B2 VSS rppd w=0.5e-6 l=7.5e-6 m=1 b=0
XRB_3 B2 B3 VSS rppd w=0.5e-6 l=7.5e-6 m=1 b=0
XRB_4 B3 RB2 VSS rppd w=0.5e-6 l=7.5e-6 m=1 b=0
.ends rppd_array
