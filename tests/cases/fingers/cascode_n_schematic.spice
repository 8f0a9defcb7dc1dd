* cascode_n as xschem netlisted cells/cascode_n/cascode_n.sch at 2e9a30c, for the finger-count tests
.subckt cascode_n REF OUT CASC VSS
*.PININFO REF:I OUT:O CASC:I VSS:B
XMR XR REF VSS VSS sg13_hv_nmos w=4u l=1u ng=2 m=1
XMO XO REF VSS VSS sg13_hv_nmos w=8u l=1u ng=4 m=1
XMCR REF CASC XR VSS sg13_hv_nmos w=4u l=1u ng=2 m=1
XMCO OUT CASC XO VSS sg13_hv_nmos w=8u l=1u ng=4 m=1
.ends
