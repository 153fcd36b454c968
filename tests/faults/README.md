# tests/faults

Patches that plant the faults of the plan in a copy of the project, one for each [[fault]] entry of signoff/irv.toml. The whole sign-off run applies each with `patch -p1`, runs its build line and requires the named check to fail. Each patch begins with lines saying that it is a deliberate test bug.

| patch                    | change                                                        | must fail                  |
|--------------------------|---------------------------------------------------------------|----------------------------|
| lsup_input_on_vddh.patch | irv_lsup_1's input inverter and island tied to VDDH           | spec:lsup_static_high      |
| lsup_no_leaker.patch     | the leaker MPL removed from irv_lsup_1's schematic and layout | spec:lsup_off_default      |
| enable_sense_inverted.patch | irv_ebufn_2's three_state written as !TE_B in char/cells.tcl | logic                   |
| disable_tables_swapped.patch | the writer exchanges the 0 -> Z and 1 -> Z tables of every three_state_disable arc | tests/decks/tristate.test |
| mux_select_swapped.patch | irv_mux2_1's S and A0 exchanged in the schematic's gate labels and the layout's pins | logic |
| bus_bits_crossed.patch   | drv1 and drv2 of block/bus_port_central.v drive each other's bus bit | make block-logic     |

A patch is made with `git diff` against the finished cell, so it must be made again whenever the layout script or schematic that it patches changes. The multiplexer's patch moves the two pin bars and relabels the gates, so the copy's layout still matches its schematic and only the logic check sees that X follows A0 ? A1 : S. The two Liberty faults patch the characteriser's sources and build with `make lib-rewrite`, which writes lib/ and verilog/ again from the figures of the last run (build/char/figures.tcl), so they need no simulation. The disable tables are caught by the project's own test, because the sign-off does not simulate disable arcs. The crossed bus bits are caught by the block's logic testbench, because the routed check compares the layout with the same netlist. The faults of cells not drawn yet stand in signoff/pending as plan:fault rows.
