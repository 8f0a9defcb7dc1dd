* stand-ins for the laven_cells schematics, from the kit devices, until build/netlist holds the real ones
* finger width 2 um, L = 1 um

.subckt mirror_n REF OUT VSS
XMR REF REF VSS VSS sg13_hv_nmos w=4u l=1u ng=2
XMO OUT REF VSS VSS sg13_hv_nmos w=16u l=1u ng=8
.ends mirror_n

.subckt mirror_p REF OUT VDD
XMR REF REF VDD VDD sg13_hv_pmos w=8u l=1u ng=4
XMO OUT REF VDD VDD sg13_hv_pmos w=8u l=1u ng=4
.ends mirror_p

.subckt cascode_n REF OUT CASC VSS
XMR XR REF VSS VSS sg13_hv_nmos w=4u l=1u ng=2
XMO XO REF VSS VSS sg13_hv_nmos w=8u l=1u ng=4
XMCR REF CASC XR VSS sg13_hv_nmos w=4u l=1u ng=2
XMCO OUT CASC XO VSS sg13_hv_nmos w=8u l=1u ng=4
.ends cascode_n

.subckt cascode_p REF OUT CASC VDD
XMR XR REF VDD VDD sg13_hv_pmos w=8u l=1u ng=4
XMO XO REF VDD VDD sg13_hv_pmos w=8u l=1u ng=4
XMCR REF CASC XR VDD sg13_hv_pmos w=8u l=1u ng=4
XMCO OUT CASC XO VDD sg13_hv_pmos w=8u l=1u ng=4
.ends cascode_p

* finger width 4 um, L = 0.65 um
.subckt cascode_p_l065 REF OUT CASC VDD
XMR XR REF VDD VDD sg13_hv_pmos w=8u l=0.65u ng=2
XMO XO REF VDD VDD sg13_hv_pmos w=16u l=0.65u ng=4
XMCR REF CASC XR VDD sg13_hv_pmos w=8u l=0.65u ng=2
XMCO OUT CASC XO VDD sg13_hv_pmos w=16u l=0.65u ng=4
.ends cascode_p_l065

.subckt pair_n INP INN DA DB TAIL VSS
XMA DA INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=4
XMB DB INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=4
.ends pair_n

.subckt pair_p INP INN DA DB TAIL VDD
XMA DA INP TAIL VDD sg13_hv_pmos w=8u l=1u ng=4
XMB DB INN TAIL VDD sg13_hv_pmos w=8u l=1u ng=4
.ends pair_p

* the amplifier's mirrors at its sizes
.subckt mirror_p_mb3 REF NBB A1 A2 NBB2 VABN VBNC VDD
XMREF REF REF VDD VDD sg13_hv_pmos w=70.5u l=3u ng=10
XMNBB NBB REF VDD VDD sg13_hv_pmos w=70.5u l=3u ng=10
XMA1 A1 REF VDD VDD sg13_hv_pmos w=352.5u l=3u ng=50
XMA2 A2 REF VDD VDD sg13_hv_pmos w=352.5u l=3u ng=50
XMNBB2 NBB2 REF VDD VDD sg13_hv_pmos w=28.2u l=3u ng=4
XMVABN VABN REF VDD VDD sg13_hv_pmos w=28.2u l=3u ng=4
XMVBNC VBNC REF VDD VDD sg13_hv_pmos w=28.2u l=3u ng=4
.ends mirror_p_mb3

.subckt cascode_n_mn36 REF CASC OUT B1 B2 VSS
XMR B1 REF VSS VSS sg13_hv_nmos w=116.4u l=3u ng=12
XMO B2 REF VSS VSS sg13_hv_nmos w=116.4u l=3u ng=12
XMCR REF CASC B1 VSS sg13_hv_nmos w=40.35u l=2u ng=6
XMCO OUT CASC B2 VSS sg13_hv_nmos w=40.35u l=2u ng=6
.ends cascode_n_mn36
