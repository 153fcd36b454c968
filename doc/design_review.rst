==========================
Irvane design review table
==========================

1. Findings on the plan
=======================

The findings below come from the review of the plan that preceded design work. Each gives the failing case, its severity, the fix now in the plan and the test or run that covers it. A finding whose part is not built yet is marked "not covered yet", with the part that will cover it, and that part stands as a row of signoff/pending.

.. table:: First review

   ====  =====================================================  ========  ================================================  ==================================================
   id    failing case                                           severity  fix                                               covered by
   ====  =====================================================  ========  ================================================  ==================================================
   R1    A VDDL island reaching y = 4.92 leaves no room for a   high      Island top at 4.08 or below, VDDH strip from      Not covered yet. The block's fixed odd-row case
         VDDH strip, so every converter cuts the row's well.              5.88 to 6.72 over it, tap pitch 30 or less.       and the routed check at every utilisation of the
         Two abutted converters in the top row of an odd-row              irv::vddl_island and irv::wells draw this and     sweep (plan:block:odd_rows, plan:block:sweep).
         core leave a well piece with no tie (LU.a, routed                refuse an island above 4.08.                      The template limits are in tests/template.test.
         LVS).
   R2    Magic's ntap layer writes nBuLay over the whole        high      Ties drawn with hvnsd and hvpsd only. The         The drc check places each cell between irv_tap
         NWell, which brings NBL.c to NBL.e against every                 template refuses ntap and hvntap.                 cells, and the abutment check lays irv_tap
         neighbour.                                                                                                         against every cell in every flip. Both pass for
                                                                                                                            irv_inv_1, irv_tap and irv_fill_1.
   R3    A latch sized at ss and 125 C fails at 25 C and        high      Size at ss for -40, 25 and 125 C with 20          Not covered yet. The spec row lsup_contention
         -40 C with VDDL at 1.08 V.                                       mismatch samples. The locked row lists both       in the whole run (plan:cell:irv_lsup_1).
                                                                          corners and the three temperatures.
   R4    One Liberty file per corner holding all cells fails    high      One Liberty file per cell set and corner. The     The central stage of CI, which runs with
         the liberty check of the central set.                            central stage runs --only drawn,models.           -D set=central. It names
                                                                                                                            lib/irv_central_CORNER.lib, which
                                                                                                                            does not exist yet (plan:view:liberty).
   R5    The sign-off neither simulates three_state_disable     high      Hand-written decks for Z capacitance with the     Not covered yet (plan:bench:tristate_decks,
         tables nor compares a three-state capacitance.                   driver off and one disable arc per edge, with a   plan:fault:disable_tables_swapped).
                                                                          planted patch that swaps the disable tables.
   R6    Rule-sized latches do not flip at VDDL 0.9 or 1.0 V,   medium    The lowest converting VDDL is a figure of its     Not covered yet (plan:study:lowest_vddl).
         so a failed measure would stop the sweep.                        own, and "no switch" is a defined entry.
   R7    With VDDL at 0 V a DCVS latch drifts and draws tens    medium    A VDDL-off bench for every candidate and the      Not covered yet (plan:study:vddl_off and the
         of microamps from VDDH.                                          stretch row lsup_vddl_off.                        stretch row, which has no bench yet).
   R8    irv_inv_1 and irv_inv_4 in series give ack = oe_n.     medium    irv_inv_1 makes oe, irv_inv_4 drives TE_B with    Not covered yet (plan:block:logic_bench).
                                                                          !oe and irv_buf_2 drives ack from oe.
   ====  =====================================================  ========  ================================================  ==================================================

2. Cases from the second review
===============================

The cases below were found by reading the plan and the specification. Each was run as far as the parts built so far allow.

.. table:: Second review

   ====  =====================================================  ========  ================================================  ==================================================
   id    failing case                                           severity  fix or status                                     covered by
   ====  =====================================================  ========  ================================================  ==================================================
   S1    The latch is sized and tested only where the PMOS is   high      Held. tclsh study/probes/latch_corner.tcl (a      Not covered yet. The sizing rule of the study
         slow or typical. A slow NMOS with a fast PMOS is the             DCVS latch at schematic level, no mismatch,       now includes the sf corner and a binding
         worst die.                                                       VDDL 1.08 V, VDDH 3.6 V, -40 C, 5 fF, PMOS        project row there (plan:study:sizing_sf).
                                                                          0.5/0.40) gives, with pull-downs of 2.2/0.45,
                                                                          rise and fall of 2.95 and 4.55 ns at ss and
                                                                          6.34 and 8.59 ns at sf. The ss-sized latch
                                                                          misses the 5 ns of lsup_contention at sf.
   S2    With VDDL at 0 V the enables of irv_ebufn_2 and        high      Not built yet. Every tri-state enable path must   Not covered yet (plan:cell:irv_lsebufn_4,
         irv_lsebufn_4 are undefined and two drivers can                  settle disabled with VDDL at 0 V, and Z current   plan:bench:bus_off).
         fight on the bus.                                                is checked in that state.
   S3    Taps start at the left end at a pitch of 30 and        medium    Held by arithmetic: Activ near x = 57 lies about  Not covered yet. The block flow places a tap at
         nothing is placed at the right end. A row 57.6 wide              26 from the tie at x = 29.76, over the 20 of      both ends of every row (plan:block:taps), and
         leaves its last cell 26 from a tie.                              LU.a. The tap policy of the template now puts     the routed check judges it.
                                                                          irv_tap at both ends of every row.
   S4    A one-site filler between two converters whose         medium    Fixed in another way. Every cell holds VDDH       The rule is enforced by irv::check_island and
         islands face each other is an NWell finger 0.48                  NWell within 0.62 of each side edge, so a         irv::in_vddh_well, with cases just past each
         wide (NW.a).                                                     filler's neighbours always widen its well. The    limit in tests/template.test. The abutment check
                                                                          island keeps 2.42 from the side edges, not 1.87   covers the filler against the cells drawn so
                                                                          (finding T1 below).                               far, and no converter is drawn yet.
   S5    N+ Activ has no lower bound, so an inverter with N+    medium    Fixed. N+ Activ and substrate ties start at       irv::check_rect refuses y0 below 0.31, with the
         Activ at y = 0.15 faces an island across the VSS                 y = 0.31 or above in every cell.                  case at 0.305 in tests/template.test. irv_inv_1
         rail at 0.46 (NW.d1 needs 0.62).                                                                                   starts at 1.42 and irv_tap at 0.31.
   ====  =====================================================  ========  ================================================  ==================================================

3. Findings while drawing the template
======================================

The finding below came up while the first cells were drawn, and it changes the converter floorplan of the plan.

.. table:: Template findings

   ====  =====================================================  ========  ================================================  ==================================================
   id    failing case                                           severity  fix                                               covered by
   ====  =====================================================  ========  ================================================  ==================================================
   T1    A converter whose island is 1.80 (or 1.87) from its    high      Every cell holds VDDH NWell within 0.62 of each   irv::check_island refuses an island closer than
         side edge has no VDDH NWell there below the strip.               side edge from y = 2.94 up. The island keeps      2.42 to a side edge, and irv::in_vddh_well
         irv_inv_1 placed against that edge has P+ Activ                  2.42 from the side edges, and P+ Activ beside it  refuses P+ Activ outside the edge columns, with
         0.155 from the shared edge and only 0.155 inside its             must lie in an edge column.                       cases in tests/template.test. Not covered by a
         own NWell, which breaks NW.c1 (0.62). Single-cell DRC                                                              drawn converter yet (plan:cell:irv_lsup_1).
         cannot see it, since irv_tap flanks every cell there.
   ====  =====================================================  ========  ================================================  ==================================================
