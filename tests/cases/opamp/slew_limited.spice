* ideal slew-limited amplifier, for checking the slew bench by hand
* B1 charges C1 with 1 mS times v(inp, inn), clipped at 10 uA charging and 5 uA discharging, so that n1
* rises at 5 V/us and falls at 2.5 V/us less what R1, n1's DC path, draws; E1 buffers n1 to out.
.subckt laven_opamp inp inn out vdd vss
B1 vss n1 I = max(min(1m * v(inp, inn), 10u), -5u)
C1 n1 vss 2p
R1 n1 vss 1g
E1 out vss n1 vss 1
.ends laven_opamp
