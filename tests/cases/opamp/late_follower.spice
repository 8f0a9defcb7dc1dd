* follower that reaches its input only after the supply ramp, for checking the start-up bench by hand
* The output holds VDD/2 of the load until START, then approaches inp as 1.0 + 0.65 exp(-(t - START) / TAU),
* so it enters the 10 mV band around inp at START + TAU ln(65).
.subckt laven_opamp inp inn out vdd vss
.param start=100u tau=5u
B1 out vss V = time < {start} ? 1.65 : v(inp, vss) + 0.65 * exp(-(time - {start}) / {tau})
.ends laven_opamp
