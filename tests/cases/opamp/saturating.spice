* saturating amplifier whose open-loop gain at each output level is known, for checking the swing bench by hand
* The output is VDD/2 + HIGH tanh(GAIN u / HIGH) above mid-supply and VDD/2 + LOW tanh(GAIN u / LOW) below it,
* with u = v(inp) - v(inn), so the open-loop gain at an output level V is GAIN (1 - ((V - VDD/2) / H)^2),
* H being HIGH or LOW, and it falls 6 dB below GAIN where |V - VDD/2| = H sqrt(1 - 10^(-6/20)).
.subckt laven_opamp inp inn out vdd vss
.param gain=1e5 high=2.2 low=2.2
B1 out vss V = v(vdd, vss) / 2 + (v(inp, inn) > 0 ? {high} * tanh({gain} * v(inp, inn) / {high})
+ : {low} * tanh({gain} * v(inp, inn) / {low}))
.ends laven_opamp
