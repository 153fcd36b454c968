=====================================
Irvane bus-port block (datasheet)
=====================================

1. Design
=========

The central bus port is the routed block of the central cell set, built from the five central cells only. Each of the four 1.2 V data inputs is converted by irv_lsup_1, inverted by irv_inv_1 and driven onto its bus line by irv_ebufn_2, so bus[i] = !a[i] while the drivers are enabled. One more irv_lsup_1 converts oe_n and drives the four TE_B pins. The netlist is block/bus_port_central.v. The full cell set names the same block until the full bus port exists, and its routed check stands open in signoff/pending, because the central block uses none of irv_inv_4, irv_buf_2, irv_mux2_1, irv_tiehi and irv_tielo.

The ports are listed below.

.. table:: Ports of bus_port_central

   ================  =========  =======  ==========================================
   port              direction  domain   function
   ================  =========  =======  ==========================================
   a[3:0]            input      VDDL     data, inverted onto bus
   oe_n              input      VDDL     drives the bus when low
   bus[3:0]          inout      VDDH     shared line, floating while oe_n is high
   VDDH, VDDL, VSS   supply              Metal4 straps
   ================  =========  =======  ==========================================

The logic testbench block/bus_port_central_tb.v drives every value of a with oe_n low and high on the cells' Verilog models, with their specify delays, and checks bus against !a and against a floating bus. It runs in CI as ``make block-logic`` and prints 32 passed, 0 failed. The routed check compares the layout only with its own netlist, so this testbench is what catches a wrong wiring. The fault bus_bits_crossed, which crosses bus bits 1 and 2, must make it fail.

2. Floorplan
============

block/flow.tcl builds every block in OpenROAD from the netlist, the cell set and the utilisation. The core is sized from the cells' area and the utilisation, with a square aspect, and the rows are drawn directly in the database, so the core origin is exact. It lies at (4.80, 5.04), on the Metal2 grid in x and on the Metal1 grid in y. The rows alternate R0 and MX from the bottom, so neighbouring rows share a rail. Tracks are made for Metal1 to Metal5 from the pitch and offset of each layer in the kit's tech LEF, because the flow platform's track file gives Metal1 and Metal2 each other's pitch.

The central block is built at the highest utilisation of section 6. Its figures below come from ``make block`` at commit 196d352, where irv_ebufn_2 is 12 sites wide.

.. table:: Floorplan of bus_port_central at 70 percent

   =================================  ===========================================
   item                               value
   =================================  ===========================================
   die                                41.76 by 36.96 um
   core                               32.16 by 26.88 um, 4 rows of 67 sites
   top row                            MX
   utilisation without taps           69.0 percent
   instances                          5 irv_lsup_1, 4 irv_inv_1, 4 irv_ebufn_2
   taps                               12 irv_tap, 3 a row
   fillers                            35 irv_fill_1
   signal pins                        9, on Metal4 along the top edge
   =================================  ===========================================

3. Taps and fill
================

The flow places irv_tap itself and does not use tapcell, which halves the pitch in the outer rows and can leave more than 30 um between the end taps of a flipped row. Every row gets a tap flush with each end, and the taps between are spread on the site grid so that no two neighbours lie more than 30 um apart, origin to origin. The flow then checks every row and stops, with the count and the row, when an end tap is missing or a gap exceeds 30 um. irv_fill_1 fills every gap after routing, and a row that is not covered from end to end stops the flow.

4. Power grid
=============

The grid is drawn by pdngen, and the VDDL vias by the flow itself. The layers are listed below.

.. table:: Power grid

   ========  ======  =========================================================
   layer     nets    shapes
   ========  ======  =========================================================
   Metal1    VDDH    followpins on the rails, 0.60 wide
             VSS
   Metal3    VDDL    one stripe 0.20 wide along the middle of every row
                     (y = 3.36 above the row's origin), on a Metal3 track
   Metal4    VDDL    straps 0.80 wide, 0.40 apart, in groups of three at the
             VDDH    left edge of the core and then at a pitch of at most 24
             VSS     um, the last group within 2.4 um of the right edge
   ========  ======  =========================================================

pdngen trims a stripe back to the outermost strap of its own net, so the strap groups stand near both core edges. pdngen joins only its own shapes, so after detailed placement and before routing the flow adds a Via2_XX at the middle of every VDDL pin, where the row's Metal3 stripe crosses it. The via's Metal3 (0.29 by 0.20) stays inside the stripe. The flow stops when any VDDL pin has no stripe across it or when the number of vias differs from the number of VDDL pins. The central block has 5 vias on its 5 VDDL pins. The supply pins of the block are the Metal4 straps.

5. Routing and sign-off
=======================

The signal pins are placed by place_pins on Metal3 and Metal4, and OpenROAD routes on Metal2 to Metal5 with the detailed router's seed fixed. Global placement has no random element. The detailed router never routes a supply net. The table below gives the routed wire length of the central block from ``make block`` at commit 196d352.

.. table:: Wire length of bus_port_central at 70 percent

   ========  ===========
   layer     length (um)
   ========  ===========
   Metal2    169.80
   Metal3    157.44
   Metal4    88.20
   total     415.44
   ========  ===========

The detailed router reported 0 violations. Magic (block/gds.tcl) reads the cells' GDS read-only, then the tech LEF and the DEF, and writes build/block/bus_port_central/final.gds. ``signoff run signoff/irv.toml -D set=central --only routed -v`` at commit 196d352 passed routed: the block holds every row cell as now drawn, the kit's KLayout deck found no violation, and LVS matched 106 devices, which include the body of every converter's VDDL PMOS. The block's timing, antennas and density are not checked by that run, and the flow does not check antennas either.

The odd-row case (block/bus_port_central_odd.place) is the same netlist in a core of exactly three rows of 120 sites, set directly and not from a utilisation. Its top row is R0, so its NWell meets no row above, and lsup_a0 and lsup_a1 are fixed abutted in that row between its first two taps, at 1.92 and 13.92 um from the row's left end. The rest is placed by the flow. It routes with 0 violations and passes routed in CI (``signoff run signoff/irv.toml -D set=central -D block=bus_port_central_odd -D point=-odd --only routed``).

The picture below shows the routed central block, rendered by block/picture.py (KLayout, ``make block-picture``) from build/block/bus_port_central/final.gds at commit 196d352. NWell, pSD and ThickGateOx are hidden.

.. image:: plots/bus_port_central.png
   :width: 600

6. Utilisation sweep
====================

block/sweep.tcl runs the central block through the flow, Magic and ``signoff run --only routed`` at core utilisations from 30 to 90 percent in steps of 5, one run folder and one OpenROAD process per point, on 4 workers. The table below is block/sweep_central.csv from ``make block-sweep`` on the tree of commit 196d352 (the CSV names its parent, 98cf5b5, with the 12-site irv_ebufn_2 as a local change), 64.9 s on 8 cores. A point is clean when the flow, Magic and the routed check all pass.

.. table:: Utilisation sweep of bus_port_central

   ============  ====  =====  =======  ===========  ====  ==============  =====================================
   utilisation   rows  sites  top row  without      taps  wire length     result
   (percent)                           taps (%)           (um)
   ============  ====  =====  =======  ===========  ====  ==============  =====================================
   30            7     89     R0       29.7         21    371.28          clean
   35            6     89     MX       34.6         18    436.08          clean
   40            6     78     MX       39.5         18    362.76          clean
   45            5     83     R0       44.6         15    364.56          clean
   50            5     74     R0       50.0         15    371.58          clean
   55            5     68     R0       54.4         15    406.86          clean
   60            5     62     R0       59.7         10    323.34          clean
   65            5     57     R0       64.9         10    313.26          clean
   70            4     67     MX       69.0         12    415.44          clean
   75            4     62     MX       74.6         8                     detailed placement fails on 1 instance
   80            4     58     MX       79.7         8                     global placement at 103.1 percent
   85            4     55     MX       84.1         8                     global placement at 109.6 percent
   90            4     52     MX       88.9         8                     cells and taps overfill the rows
   ============  ====  =====  =======  ===========  ====  ==============  =====================================

The highest clean utilisation of the central block is 70 percent, and the central block of every CI run is built there (CENTRAL_UTIL in the Makefile). CI also runs the point one step higher, 75 percent, and fails when it is clean too, because the stated figure would then be stale (``make block-above``, which first checks that CENTRAL_UTIL is the highest clean point of the CSV). Every point above 70 percent fails in placement, not in routing or in the kit's DRC. The taps take another 13 to 15 percent of the core area at those points, on top of the stated utilisation, and at 75 percent detailed placement could not legalise one instance. Were 90 percent ever clean, there would be no step above it to run, and this section would have to say so.

7. Flow steps
=============

Every step of the flow prints its time, and a step that fails stops the flow with the tool's error line and its count. The times below are those of the central block at 70 percent in the block stage of the CI run of commit 8295a75 on 2 cores. ``make block-run BLOCK=bus_port_central UTIL=70`` of the same block, OpenROAD and Magic together, took 2.5 s on this machine at commit 8295a75.

.. table:: Flow step times of bus_port_central at 70 percent

   ==============  ========  ==============================================================
   step            time (s)  stops the flow when
   ==============  ========  ==============================================================
   read            0.01      a file is missing, or the netlist names a cell the set lacks
   floorplan       0.00      the placement list is unreadable
   tracks          0.00      a layer's tracks are off its pitch, or a row is off the grids
   taps            0.00      an end tap is missing, a gap exceeds 30 um, or the cells and
                             taps overfill the rows
   power           0.00      pdngen fails
   pins            0.00      a pin cannot be placed
   place           0.01      placement is not legal (with the overlap count)
   vddl_vias       0.00      a VDDL pin has no stripe across it, or vias and pins differ
   global_route    0.08      global routing fails
   detailed_route  0.87      any route violation remains (with the count)
   fill            0.00      a row is not covered from end to end
   connections     0.00      a pin has no net, a supply pin is on another net, or a
                             signal net is unrouted
   write           0.00      the database or DEF cannot be written
   ==============  ========  ==============================================================

tests/flow.test holds the flow's own cases: a tap gap of 30.24 um (one site past 30) and of 29.76 um, a row without its left or right end tap, the tap positions of every row from 4 to 300 sites, a VDDL stripe on the row boundary or trimmed short of the pin, a netlist naming an unknown cell, a missing LEF, a utilisation that cannot be placed, one just past 100 percent and garbled placement lists. Route violations and an unconnected pin are stopped by the flow but have no case of their own.
