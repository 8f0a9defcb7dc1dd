* ideal follower whose output carries a tenth of its vss pin's voltage against the clean ground, for checking
* the ripple bench by hand; it draws no current from vss, so that pin sits at the shared ground's own voltage
.subckt laven_opamp inp inn out vdd vss
E2 shifted inp vss 0 0.1
E1 out 0 shifted inn 1meg
.ends laven_opamp
