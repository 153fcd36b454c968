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
   R1    A VDDL island reaching y = 4.92 leaves no room for a   high      Island top at 3.40 or below and a VDDH strip      The fixed odd-row case bus_port_central_odd (two
         VDDH strip, so every converter cuts the row's well.              from 5.20 to 6.72 over it (T2), tap pitch 30 or   irv_lsup_1 abutted in the unflipped top row of a
         Two abutted converters in the top row of an odd-row              less. irv::vddl_island and irv::wells draw this   three-row core), which passes routed in the CI
         core leave a well piece with no tie (LU.a, routed                and refuse an island above 3.40.                  stage odd_rows, and the routed check of every
         LVS).                                                                                                              clean point of the sweep (doc/block.rst section
                                                                                                                            6). The template limits are in
                                                                                                                            tests/template.test.
   R2    Magic's ntap layer writes nBuLay over the whole        high      Ties drawn with hvnsd and hvpsd only. The         The drc check places each cell between irv_tap
         NWell, which brings NBL.c to NBL.e against every                 template refuses ntap and hvntap.                 cells, and the abutment check lays irv_tap
         neighbour.                                                                                                         against every cell in every flip. Both pass for
                                                                                                                            irv_inv_1, irv_tap, irv_fill_1 and the four
                                                                                                                            candidates, whose islands hold hvnsd ties.
   R3    A latch sized at ss and 125 C fails at 25 C and        high      Size at ss for -40, 25 and 125 C with 20          The spec row lsup_contention on irv_lsup_1 in
         -40 C with VDDL at 1.08 V.                                       mismatch samples. The locked row lists both       the whole run (benches/lsup_cross.sp), 20
                                                                          corners and the three temperatures.               samples at -40, 25 and 125 C at all three
                                                                                                                            corners.
   R4    One Liberty file per corner holding all cells fails    high      One Liberty file per cell set and corner. The     The central stage of CI, which runs with
         the liberty check of the central set.                            central stage runs --only drawn,models.           -D set=central and reads
                                                                                                                            lib/irv_central_CORNER.lib. char/char.tcl
                                                                                                                            writes it from the same runs as
                                                                                                                            lib/irv_CORNER.lib.
   R5    The sign-off neither simulates three_state_disable     high      Hand-written decks for Z capacitance with the     tests/decks/tristate.test in the CI decks stage
         tables nor compares a three-state capacitance.                   driver off and one disable arc per edge, with a   (char/check decks against the typical Liberty,
                                                                          planted patch that swaps the disable tables.      within 10 percent) and the fault
                                                                                                                            disable_tables_swapped of the whole run.
   R6    Rule-sized latches do not flip at VDDL 0.9 or 1.0 V,   medium    The lowest converting VDDL is a figure of its     study/sweep.tcl (make study) bisects to 10 mV
         so a failed measure would stop the sweep.                        own, and "no switch" is a defined entry.          in 7 steps and writes "no switch" below it;
                                                                                                                            tests/sweep.test has a case below the
                                                                                                                            converting VDDL.
   R7    With VDDL at 0 V a DCVS latch drifts and draws tens    medium    A VDDL-off bench for every candidate and the      The VDDL-off table of doc/lsup_study.rst
         of microamps from VDDH.                                          stretch row lsup_vddl_off.                        (study/vddl_off.csv) and the stretch row
                                                                                                                            lsup_vddl_off on irv_lsup_1
                                                                                                                            (benches/lsup_off.sp) in the whole run.
   R8    irv_inv_1 and irv_inv_4 in series give ack = oe_n.     medium    irv_inv_1 makes oe, irv_inv_4 drives TE_B with    Not covered yet (plan:block:logic_bench).
                                                                          !oe and irv_buf_2 drives ack from oe.
   ====  =====================================================  ========  ================================================  ==================================================

2. Findings after the first cells
=================================

The cases below came from a second reading of the plan, from the first cells drawn in the template, from an OpenROAD probe of their abstracts, and from a review of the plan's change that followed. Each is fixed in the plan as stated, and the last column gives what checks it now.

.. table:: Findings after the first cells

   ====  =====================================================  ========  ================================================  ==================================================
   id    failing case                                           severity  fix                                               covered by
   ====  =====================================================  ========  ================================================  ==================================================
   S1    A latch that met 5 ns at ss and -40 C (2.95 and 4.55   high      Sizing at ss and sf. The skew corner              study/size.tcl sizes every candidate at ss and sf,
         ns) took 6.34 and 8.59 ns at sf in a schematic                   skew_1p08V_3p6V_m40C (sf) is added to the         -40, 25 and 125 C over 20 samples (make size,
         probe (tclsh study/probes/latch_corner.tcl).                     specification, and lsup_contention binds at all   study/sizes.csv), and make study-contention runs
                                                                          three corners.                                    the same cases on the extracted candidates
                                                                                                                            (doc/lsup_study.rst). The row lsup_contention
                                                                                                                            binds irv_lsup_1 at the skew corner in the whole
                                                                                                                            run.
   S2    With VDDL at 0 V the enables of both driver groups     high      Every enable is active low, and each enable path  The row lsup_off_default on irv_lsup_1
         are left to leakage or history, and drivers with                 gets a high default from a PMOS leaker (C1).      (benches/lsup_default.sp) in the whole run. Not
         opposite data can short VDDH to VSS through the bus.                                                               covered yet: the row of the same kind on
                                                                                                                            irv_lsebufn_4 (plan:cell:irv_lsebufn_4) and the
                                                                                                                            block's bus_off bench (plan:bench:bus_off).
   S3    Taps only from the left end at a pitch of 30 leave     high      irv_tap at both ends of every row and at a pitch  block/flow.tcl places irv_tap flush with both ends
         Activ near the right end of a 57.6 wide row about 26             of 30 or less between them.                       of every row and at most 30 apart, and stops on a
         from a tie (LU.a and LU.b allow 20).                                                                               missing end tap or a wider gap (tests/flow.test,
                                                                                                                            with gaps of 29.76 and 30.24). The routed check
                                                                                                                            passes at every clean point of the sweep and on
                                                                                                                            the odd-row case.
   S4    A one-site filler between two facing converters left   high      Every cell keeps VDDH NWell within 0.62 of each   The abutment check of the study stage in CI, which
         a 0.48 wide NWell finger (NW.a 0.62). The first cells            side edge, and islands keep 2.42 from the side    places the four candidates, irv_inv_1, irv_tap and
         showed a second case, a neighbour's P+ Activ only                edges (T1).                                       irv_fill_1 side by side in every pair and flip.
         0.155 inside the NWell beside an island (NW.c1).                                                                   irv::check_island and irv::in_vddh_well refuse
                                                                                                                            the cases just past each limit
                                                                                                                            (tests/template.test).
   S5    N+ Activ had no lower bound, so it could face an       medium    N+ Activ and substrate ties start at y = 0.31 or  irv::check_rect refuses y0 below 0.31, with the
         island across the shared VSS rail at 0.46 (NW.d1                 above.                                            case at 0.305 in tests/template.test.
         0.62).
   P1    Metal2 tracks at x = 0.24 + 0.48 k, while the kit's    high      Metal2 tracks at x = 0.48 k. Every signal pin     block/pin_access.tcl in CI (stage pin_access) on
         tech LEF and track file put them at 0.48 k. With the             takes Via1 on at least two tracks strictly        the kit's tracks in all four orientations, with
         kit's tracks every signal pin of irv_inv_1 reached a             inside the cell, and the VDDL pin is centred on   the one-track case of tests/pin_access.test that
         single Metal2 track.                                             one of them.                                      must fail. irv::pin refuses a pin on fewer than
                                                                                                                            two interior tracks (tests/template.test).
   C1    The VDDL-off state is set by leakage, which reverses   high      A PMOS leaker on the node that must end high,     The study's VDDL-off table (doc/lsup_study.rst),
         between corners. At tt the last state is kept, and at            sized against ss -40 C with a margin of 2, and a  the rows lsup_off_default and
         sf -40 C a low latch node rises in about 33 ms and a             very weak NMOS on the other node. The locked row  lsup_off_default_cold on irv_lsup_1 in the whole
         disabled converter becomes enabled.                              lsup_off_default binds at 25 and 125 C, and       run, and the fault lsup_no_leaker, which must
                                                                          lsup_off_default_cold prints -40 C.               fail lsup_off_default. irv_lsebufn_4 is not
                                                                                                                            drawn yet.
   C2    The budget counted the third corner only in            high      A budget per corner with two measured points, a   The stage times that .ci/run prints. The README
         characterisation, and the study stage not at all.                study stage line, and an order of levers if the   gives each stage's time measured on 2 cores.
                                                                          measured total passes 55 minutes.
   C3    Only irv_lsup_1 had a sampled contention row, so       medium    Each latch gets a row like lsup_contention, 20    Not covered yet. Those rows are locked with their
         irv_lsup_4 and the two converter paths of                        samples at all three corners and three            cells (plan:cell:irv_lsup_4,
         irv_lsebufn_4 could meet the sizing rule at their                temperatures, locked with its cell.               plan:cell:irv_lsebufn_4).
         nominal sample only.
   ====  =====================================================  ========  ================================================  ==================================================

3. Findings while drawing the template
======================================

The findings below came up while the cells and the up-converter candidates were drawn. They change the template of the plan, and each one is fixed in layout/template.tcl.

.. table:: Template findings

   ====  =====================================================  ========  ================================================  ==================================================
   id    failing case                                           severity  fix                                               covered by
   ====  =====================================================  ========  ================================================  ==================================================
   T1    A converter whose island is 1.80 (or 1.87) from its    high      Every cell holds VDDH NWell within 0.62 of each   irv::check_island refuses an island closer than
         side edge has no VDDH NWell there below the strip.               side edge from y = 2.94 up. The island keeps      2.42 to a side edge, and irv::in_vddh_well
         irv_inv_1 placed against that edge has P+ Activ                  2.42 from the side edges, and P+ Activ beside it  refuses P+ Activ outside the edge columns, with
         0.155 from the shared edge and only 0.155 inside its             must lie in an edge column.                       cases in tests/template.test. The abutment check
         own NWell, which breaks NW.c1 (0.62). Single-cell DRC                                                              of the study stage places the four candidates
         cannot see it, since irv_tap flanks every cell there.                                                              against irv_inv_1 in every flip.
   T2    Two converters in flipped rows merge their VDDH        high      The strip runs from y = 5.20 and the island top   The abutment check of the study stage, which
         strips (5.88 to 6.72) into an NWell 1.68 tall. The               is at 3.40 or below, so two strips merge to 3.04  failed NBL.b with the old strip.
         kit's deck grows nBuLay only under NWell wider than              and the nBuLay forms one band along the rail.     tests/template.test holds the new limits.
         2.99, so the nBuLay pieces of the wells beside a                 The band keeps 2.80 from the island (NBL.d
         converter end within 1.5 of each other (NBL.b).                  2.20).
   T3    A converter's VDDH NWell has no tie of its own and     high      irv::wells labels the VDDH NWell of an island     The lvs check of every candidate in the study
         its PMOS bodies sit on two ports (VDDL and VDDH), so             cell as a piece of the VDDH port, which the taps  stage, and the routed check of the central block
         LVS left the well as an unnamed net and every                    of the row join.                                  and the odd-row case, whose LVS compares each
         candidate failed.                                                                                                  transistor's body, in CI.
   T4    irv_tap drew no pSD band, because a mask hint set      medium    layout/build.tcl keeps Magic's DRC on, and        The abutment check of the central and study
         while Magic's DRC is off keeps only its first                    irv_tap draws its band with a hole around the     stages. The pSD band pieces have cases just past
         rectangle. With taps one site apart in neighbouring              NWell tie, whole along the top edge.              pSD.a in tests/template.test.
         rows, the pSD of the cells beside them met only at a
         corner (pSD.a, pSD.b).
   T5    The flow platform's make_tracks.tcl for ihp-sg13g2     medium    Tracks are made from the pitch and offset of      block/pin_access.tcl in CI, and the tracks step of
         gives Metal1 a 0.48 and Metal2 a 0.42 pitch, the                 each layer in the tech LEF, which match           block/flow.tcl, which stops when a layer's tracks
         reverse of the tech LEF and the kit's tracks.info. A             tracks.info.                                      are off its pitch or a row is off the grids.
         block flow that sources it routes off the cells' pin
         grid.
   ====  =====================================================  ========  ================================================  ==================================================

4. Findings of the up-converter study
=====================================

The findings below came from the study's sweep of the extracted candidates and from irv_lsup_1. Each is handled as stated.

.. table:: Study findings

   ====  =====================================================  ========  ================================================  ==================================================
   id    failing case                                           severity  fix                                               covered by
   ====  =====================================================  ========  ================================================  ==================================================
   U1    The plan expects the last state to be kept at tt and   medium    irv_lsup_1's weak NMOS MNW holds that node low    The VDDL-off table of doc/lsup_study.rst and the
         at ss 125 C with VDDL off. With A high before VDDL               once MPL has set Q high, so its VDDH current 1 s  stretch row lsup_vddl_off on irv_lsup_1 in the
         falls, the DCVS, both converters of Mahendranath and             after VDDL reaches 0 V is under 1 uA. The plan's  whole run.
         Srinivasulu and the kit's LevelUp let their low latch            sentence on kept states holds for A low only.
         node rise into the output inverter's threshold within
         1 s, drawing 11 to 97 uA from VDDH at tt, ss 125 C
         and sf -40 C.
   U2    The VDDL-off default slows the falling edge. With      high      The pull-downs of irv_lsup_1 are 2.25, sized by   The spec row lsup_contention on irv_lsup_1 and the
         MPL and MNW added, the winner's 1.75 pull-downs no               the rule with the default in place, and MNW is    probe study/probes/lsup_default.tcl.
         longer flip at ss and sf, and 2.0 fails at sf.                   0.30/3.0.
   U3    The lowest converting VDDL of the sweep (about 0.9 V)  low       The report states that a candidate converts when  The lowest-VDDL table of doc/lsup_study.rst
         is set by the 60 ns half period of its pulse, not by             X follows both edges within the half period, and  beside the DC thresholds.
         DC conversion: the DCVS delays grow steeply below                gives the DC thresholds apart.
         1.0 V, while the DC transfer still switches at 0.9 V.
   U4    At fs and 25 C the default fails in some mismatch      medium    Documents name where the default holds;           lsup_vddl_off in the whole run. No row runs fs.
         samples; lsup_off.sp read trapezoidal ringing as                 lsup_off.sp integrates by Gear's method.
         current.
   ====  =====================================================  ========  ================================================  ==================================================

5. Findings on the block flow and the release converters
========================================================

The findings below came from a review of the plan's change for the central block, the power grid in a block, the VDDL-off default and the rows of irv_lsup_4 and irv_lsebufn_4. Each is fixed in the plan as stated.

.. table:: Block flow findings

   ====  =====================================================  ========  ================================================  ==================================================
   id    failing case                                           severity  fix                                               covered by
   ====  =====================================================  ========  ================================================  ==================================================
   B1    The flow added the VDDL Via2 while building the power  high      The Via2_XX is added after detailed placement     The vddl_vias step of block/flow.tcl on both
         grid, before placement. With no converter placed no              and before routing, with its Metal3 inside the    blocks of CI, the routed LVS of the central and
         crossing exists, so every converter's VDDL floats and            0.20 stripe, and the flow stops when the via      odd-row blocks, and tests/flow.test with a stripe
         LVS fails at every utilisation.                                  count differs from the VDDL pin count.            on the row boundary and one trimmed short of the
                                                                                                                            pin.
   B2    A logic testbench with fixed data lets two crossed     high      The central netlist is driven with every value    make block-logic in CI, and the fault
         wires that carry equal bits pass, and routed LVS                 of a, driven and released. The full netlist's     bus_bits_crossed of the whole run, which crosses
         compares against the same netlist.                               eight data words wait for block/bus_port.v.       bus bits 1 and 2 and must fail it (also
                                                                                                                            tests/block_logic.test). Not covered yet for the
                                                                                                                            full netlist (plan:block:logic_bench).
   B3    An odd-row case drawn from the utilisation leaves the  medium    A fixed core of exactly three rows with places    The odd-row block in the CI stage odd_rows under
         top row flipped at even row counts, so the unpaired              relative to the top row and its taps. Every flow  signoff --only routed
         strip goes untested.                                             run prints its row count and top-row              (block/bus_port_central_odd.place, top row R0).
                                                                          orientation.
   B4    CI built the block only at the stated utilisation,     medium    CI also runs one step higher and fails when that  make block-above in the CI block stage on the
         which proves a lower bound, so a change that made the            point is clean too. At 90 percent there is no     central block (75 percent, not clean). Not covered
         next step clean would leave doc/block.rst stale.                 step above, and the document says so.             yet for the full bus port (plan:block:sweep).
   B5    irv_lsup_4 had a binding VDDL-off row but no default   medium    Every converter latch carries the leaker and the  Not covered yet. The row lsup4_off_default stands
         circuit, so X stays at 0 V 1 s after VDDL falls from             weak NMOS, sized by the same rule, and            in signoff/pending until irv_lsup_4 is drawn
         A low at ss 25 C.                                                irv_lsup_4 gets a no-leaker fault like            (plan:cell:irv_lsup_4).
                                                                          irv_lsup_1's.
   ====  =====================================================  ========  ================================================  ==================================================
