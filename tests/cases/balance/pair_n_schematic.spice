* pair_n as xschem netlists its schematic, for the run of every check on a stand-in record
.subckt pair_n INP INN DA DB TAIL VSS
XMA DA INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=4 m=1
XMB DB INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=4 m=1
.ends
