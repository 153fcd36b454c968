# block

The bus-port block: its structural Verilog, the logic testbench, the OpenROAD flow, the Magic GDS script, the utilisation sweep and the pin access report. doc/block.rst gives the central block's floorplan, power grid, routing, sweep and sign-off results.

| file                          | role                                                                 |
|-------------------------------|----------------------------------------------------------------------|
| bus_port_central.v            | central bus port, the five central cells only                        |
| bus_port_central_tb.v         | Icarus testbench, every value of a, driven and released              |
| bus_port_central_odd.place    | placement list of the odd-row case: three rows, two converters abutted in the top row |
| flow.tcl, flow_checks.tcl     | OpenROAD flow and its own checks (taps, VDDL vias, fill, connections) |
| gds.tcl                       | Magic: cell GDS and routed DEF to the block GDS                      |
| sweep.tcl, sweep_central.csv  | utilisation sweep and its generated table                            |
| picture.py                    | KLayout picture of a routed block GDS                                |
| pin_access.tcl                | Via1 access of every cell pin on the Metal2 tracks                   |

The flow takes its arguments from the environment: IRV_DESIGN (top module), IRV_NETLIST, IRV_SET (cell set, as in signoff/set-SET.toml), IRV_OUT, and IRV_UTIL (percent) or IRV_FIXED (a placement list). `make block-run BLOCK=NAME UTIL=N` runs the flow and Magic into build/block/NAME. The full bus port (bus_port.v) is not written yet (signoff/pending).
