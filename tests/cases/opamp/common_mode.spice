* ideal amplifier whose two input transconductances differ by 0.1 %, for checking the cmrr bench by hand
* GP feeds n1 with 1.0005 mS times v(inp), GN draws 0.9995 mS times v(inn), R1 sets the gain, E1 buffers.
.subckt laven_opamp inp inn out vdd vss
GP vss n1 inp vss 1.0005m
GN n1 vss inn vss 0.9995m
R1 n1 vss 10meg
E1 out vss n1 vss 1
.ends laven_opamp
