# Balance cases

pair_n.spice and pair_p_mp12.spice are the netlists that `signoff extract signoff/laven_cells.toml pair_n pair_p_mp12 --out DIR --to DIR` wrote with "rc" from the cells of `make build` at 849c0a3. A comment line naming that build was added at the top of each. The tests draw pair_p_mp12 again with its own script, so a generator that moves a finger shows as a mismatch between the drawing and its netlist. pair_n is now drawn balanced on two islands, so the tests draw the one-island row of 849c0a3 again from laven.pair's row functions, the layout that pair_n.spice was extracted from.

rows.spice is typed by hand for the rows of one finger an island that tests/test_balance.py draws. Its figures are those Magic writes for such a row: an end strip of 0.53 by 1 um whole on its finger, and a dummy with one side only.

pair_n_schematic.spice is the schematic netlist of pair_n as xschem writes it.
