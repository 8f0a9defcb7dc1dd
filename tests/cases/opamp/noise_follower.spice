* ideal follower whose only noise is a 20 kOhm resistor in series with inp, for checking the noise bench by hand
.subckt laven_opamp inp inn out vdd vss
RN inp noisy 20k
E1 out vss noisy inn 1meg
.ends laven_opamp
