# char

The characteriser. char.tcl runs ngspice on the netlists that `signoff extract` writes (build/extracted/CELL.spice), with the kit's cornerMOShv.lib models, and writes one Liberty file for each cell set and corner into build/lib. `make char` builds them with the Verilog models, and `make lib` copies both over the committed files in lib/ and verilog/. The conventions of the tables are given in doc/liberty.rst.

| file | contents |
|---|---|
| char.tcl | decks, runs, log reading and the Liberty writer |
| cells.tcl | pins, supplies, functions and arcs of every characterised cell |
| liberty.tcl | Liberty reader for the Verilog generator and the tests |
| verilog.tcl | Verilog models with specify blocks, from the typical Liberty |
| maxcap.tcl | max_capacitance recomputed from its rule, for the tests |
| check/ | hand-written decks that the tri-state and energy figures are compared with |

Each corner, cell and arc gets one ngspice process with one thread in its own folder under build/char, and all 25 points of a table are simulated inside that process. `-jobs` sets the number of processes at once (the Makefile passes the number of cores). The time step is 10 ps, and the characteriser refuses a larger one. After a run, build/char/figures.tcl holds every figure, and `make lib-rewrite` writes the committed Liberty and Verilog again from it with no simulation.
