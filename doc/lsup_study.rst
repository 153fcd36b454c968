=========================================
Irvane up-converter study (datasheet)
=========================================

1. Candidates
=============

Four up-converters are re-sized for SG13G2 and drawn in the Irvane row template. Each takes A between 0 and VDDL (1.2 V nominal) and drives X between 0 and VDDH (3.3 V nominal), with X = A. Every device is a thick-oxide sg13_hv_nmos (L = 0.45) or sg13_hv_pmos (L = 0.40). The PMOS of the VDDL input stage sit in a VDDL island, and all four drive X through the same VDDH output inverter (PMOS 2.0, NMOS 0.90), so the load sees the same stage behind each latch.

The candidates are listed below with the document and figure each one is taken from.

.. table:: Candidates

   ================  ==============================================================  ================================================
   cell              source                                                          structure
   ================  ==============================================================  ================================================
   irv_lsup_dcvs     DCVS, Fig. 1 of High-Speed Low-Power Low Voltage CMOS Level     VDDL inverter, pull-downs MN1 and MN2,
                     Converter Design (Yu), Fig. 2 of Analysis of Two New Voltage    cross-coupled MP1 and MP2
                     Level Converters With Various Load Conditions (Mahendranath
                     and Srinivasulu)
   irv_lsup_ccdcvs   the proposed CCDCVS, Fig. 2 of Yu                               DCVS with pass NMOS MN3 and MN4, fed by the VDDL
                                                                                     inverters I2 and I3
   irv_lsup_conv1    converter-1, Fig. 5 of Mahendranath and Srinivasulu             input inverter P1/N1, DCVS with N5 and N6,
                                                                                     output stage P4/N4
   irv_lsup_conv2    converter-2, Fig. 6 of Mahendranath and Srinivasulu             pseudo-inverter (P1 gate at VSS), DCVS with N5
                                                                                     and N6, output stage P4/N4
   ================  ==============================================================  ================================================

The documents' 180 nm and 0.35 um figures are context only, and no figure of this study is compared with them.

2. Readings of the documents
============================

The figures of both documents exist only as captions in the copies held by the project, so each circuit is read from the text of its section. Where the text allows two readings, the one taken is given below with the reason.

2.1 CCDCVS (Yu, The Proposed Level Converter Circuit)
------------------------------------------------------

The text says that with IN = 0, MN2 is turned on by node B and MN1 is turned off by node A, while node B charges QB and node A discharges Q, which gives three paths for each transition. Node A therefore follows IN and node B is its inverse, both at VDDL. MN3 is read as a pass device from node A to Q with its gate on QB, and MN4 as a pass device from node B to QB with its gate on Q, which is the cross-coupling of the name. With its gate on the opposite latch node, each pass device conducts only while its latch node has to move, and it is cut off in both static states, so no current flows from VDDH into the VDDL inverters. The other reading, with the gates of MN3 and MN4 on VDDL, was not taken. It charges QB only to VDDL less a threshold.

Inverter I1 takes A, I2 makes node A (NA) from I1's output, and I3 makes node B (NB) directly from A. A first reading had I3 driven from node A. In a schematic probe at ss, 25 C, VDDL 1.08 V and VDDH 3.6 V that latch never flipped: with QB high, MN3 is fully on and holds node A at Q, which MN2 keeps low while node B is still high, so I2 cannot lift node A. Driving I3 from A turns MN2 off first. The document makes I2 and I3 larger than I1 to charge and discharge Q and QB, and here they are twice I1's size. I4 is the common output inverter, driven from QB.

2.2 Converter-1 (Mahendranath and Srinivasulu, Section III)
-----------------------------------------------------------

The text says that when Vin falls, the input inverter's output V01 rises to VDDL and turns on N2 and N5, which discharge V02, and that when Vin rises, N3 and N6 turn on and discharge V03. N5 and N6 are "connected to the gate terminals of P2 and P3". N5 is read as a pass device from Vin to V02 with its gate on V01, and N6 as a pass device from V01 to V03 with its gate on Vin. Each one pulls its latch node down into the low side of the input stage and is cut off in both static states. The other reading, with N5 and N6 in parallel with N2 and N3 (same gate, drain and source), was not taken, because it is the same circuit as the DCVS with wider pull-downs. The text's mention of N4 receiving the inverted input is read as N5, since N4 belongs to the output stage in every other sentence.

The document ties each body to its source. In SG13G2 the NMOS bodies are the common substrate (VSS), so N5 and N6 carry body effect, and the PMOS bodies are their NWells (VDDH, or VDDL in the island), which are their sources.

2.3 Converter-2 (same document, Section III)
--------------------------------------------

Converter-2 is converter-1 with the input inverter replaced by a pseudo-inverter whose PMOS P1 has its gate on VSS. P1 keeps converter-1's 1.0/0.40, and N1 is made 2.0 so that V01 falls well below the threshold of N2 and N5 while P1 stays on. With A high, P1 and N1 conduct from VDDL to VSS, so this candidate draws a static current that is measured and never taken as zero. The operation text of this section names the gates of N3 and N6 after V01 falls. They are read as driven by Vin, as in converter-1.

3. Devices against the schematics
=================================

The schematics (xschem/CELL.sch) are the source of truth, and each device keeps the name that its document gives. The table below lists every device with its width over length in micrometres. wn and wp are the widths set by the sizing of section 4.

.. table:: Devices

   ================  ==========================================================================================
   cell              devices
   ================  ==========================================================================================
   irv_lsup_dcvs     MPI 1.0/0.40 (island) and MNI 0.60/0.45 input inverter, MN1 and MN2 wn/0.45, MP1 and
                     MP2 wp/0.40, MPO 2.0/0.40 and MNO 0.90/0.45 output inverter
   irv_lsup_ccdcvs   MI1P 1.0/0.40 and MI1N 0.60/0.45 (I1), MI2P 2.0/0.40 and MI2N 1.2/0.45 (I2), MI3P
                     2.0/0.40 and MI3N 1.2/0.45 (I3), the PMOS in the island, MN1 to MN4 wn/0.45, MP1 and
                     MP2 wp/0.40, MI4P 2.0/0.40 and MI4N 0.90/0.45 (I4)
   irv_lsup_conv1    P1 1.0/0.40 (island) and N1 0.60/0.45, N2, N3, N5 and N6 wn/0.45, P2 and P3 wp/0.40,
                     P4 2.0/0.40 and N4 0.90/0.45
   irv_lsup_conv2    P1 1.0/0.40 (island, gate at VSS) and N1 2.0/0.45, N2, N3, N5 and N6 wn/0.45, P2 and P3
                     wp/0.40, P4 2.0/0.40 and N4 0.90/0.45
   ================  ==========================================================================================

The DCVS input inverter and output inverter are not named in either document, so they carry the names MPI, MNI, MPO and MNO.

4. Sizing
=========

Every candidate is sized by the same rule. The pull-down NMOS of the DCVS pair must flip the latch so that X follows both edges of A within 5 ns into 20 fF, with VDDL at 1.08 V and VDDH at 3.6 V. This must hold at the slow corner (ss) and at the slow-NMOS, fast-PMOS corner (sf), at -40, 25 and 125 C, in each of 20 mismatch samples of the kit's mos_ss_mismatch and mos_sf_mismatch libraries (seeds 1 to 20). The latch PMOS is kept as weak as that allows. The size is set by the worst of the 120 cases, never by a mean, because a sample that flips in time at one temperature can be late at another.

study/size.tcl runs each case as one ngspice process with one thread, in a folder of its own under build/study/size. A is driven between 0 and VDDL with 0.1 ns edges, rising at 2 ns and falling at 12 ns, and each delay runs from A at half VDDL to X at half VDDH. A delay that is not measured is recorded as "no switch" and fails the case. Widths lie on a 0.05 grid. The latch PMOS is checked first at 0.30 (the narrowest diffusion that takes a contact) with the widest pull-down (4.00), and it is bisected up to 1.00 only if that fails. The pull-down is then bisected between 0.30 and 4.00 with a fixed number of steps (7), keeping a failing low end and a passing high end. Every candidate passed with the PMOS at 0.30.

The search moves the pull-down pair (MN1 and MN2, or N2 and N3) and, in the two converters of Mahendranath and Srinivasulu, the pass devices N5 and N6 with them, since that document gives all its NMOS one size (Table II). Yu gives no sizes. With the CCDCVS pass devices MN3 and MN4 tied to the pull-downs, the search found no size at all, because the converter slows as the pass devices widen, and the search starts from its widest point. MN3 and MN4 are therefore held at 0.60, and only MN1 and MN2 are searched. The probe ``tclsh study/probes/ccdcvs_pass.tcl`` (schematic, no mismatch, -40 C) shows the effect. At ss, with MN1 and MN2 at 2.0, X rises in 1.92, 2.14, 2.44 and 4.78 ns and falls in 2.78, 3.02, 3.35 and 5.82 ns as MN3 and MN4 go from 0.3 to 0.6, 1.0 and 4.0. Wider pass devices make I2 and I3 move Q and QB through them, so the assist that gives the CCDCVS its name slows it with thick-oxide devices at VDDL = 1.08 V. 0.60 keeps the pass devices in the circuit at a width where the loss is small.

The same cases are then run on the netlists that ``signoff extract`` writes for the drawn candidates (``make study-contention``), with the same bench and seeds. A seed draws a different mismatch pattern in the two netlists, because the extracted netlist lists its devices in another order, so the worst sample is compared between the two and not sample by sample. The extracted netlists carry the wiring capacitance of each layout (the default "c" parasitics of the sign-off), and no wire resistance.

.. include:: lsup_sizing.rst

The delay of the search is checked at one point against a deck written apart from it (study/check/delay.sp), which drives A with a piecewise-linear source, steps at 5 ps and takes each crossing on its own. tests/check.test runs both on irv_lsup_dcvs at its sizes, sf, 25 C and seed 3, where the fall is about three times the rise, and requires them to agree within 10 percent. ``tclsh tests/check.test`` prints both pairs, and in the run that added the test the search gave 1.427 and 4.439 ns and the deck 1.428 and 4.438 ns. The same test fails when the two edges are exchanged or one of them is doubled.

All four candidates meet the limit in every case on both netlists. The margins are uneven. The DCVS falls in the worst extracted sample only just inside 5 ns at sf and 25 C, because its pull-down was set to the narrowest width that met the limit on the schematic. The pull-down search is steep there. On the schematic, MN1 and MN2 at 1.70 took 5.12 ns, at 1.75 4.44 ns and at 1.90 3.15 ns (all sf, 25 C, seed 3, from the log of ``make size``). Converter-1 and converter-2 are limited by the rising edge at sf, and the CCDCVS, whose pull-downs are the narrowest of the four, by both edges at ss.

The worst sample lies at 25 C in most rows, not at -40 C, so all three temperatures of the rule are needed.

5. Floorplans
=============

Every candidate is drawn in the Irvane row template (doc/template.rst), with its VDDL island between y = 0.31 and 3.40 and at least 2.42 from each side edge, and the VDDH strip from y = 5.20 across the cell. The island holds the VDDL PMOS of the input stage and the island's own tie, joined by one Metal1 strap that takes Via1 to the VDDL pin on Metal2 above the island. The NMOS sit in the band below y = 2.32, at least 0.62 from the island, and the VDDH PMOS in the well columns beside it.

The three smaller candidates have the same width. irv_lsup_conv1 and irv_lsup_conv2 share one floorplan (layout/lsup_conv.tcl), which differs between them in the width of the pull-downs, in N1 and in the net of P1's gate. Their input PMOS P1 is a single finger with a horizontal gate, the stack of N2 and N5 lies left of the island, and the latch PMOS P2 and P3 take one 0.30 diffusion column with horizontal gates beside P4. irv_lsup_dcvs follows the same scheme with MNI left of the island. irv_lsup_ccdcvs is nine sites wider, because its island holds three PMOS (MI1P as two 0.50 fingers, MI2P and MI3P as 1.0 fingers sharing a VDDL column) and its latch NMOS form one chain of six gates.

Both signal pins of every candidate reach at least two interior Metal2 tracks, and block/pin_access.tcl finds no miss for them in any orientation.

6. Measurements
===============

The four candidates and the kit's sg13g2_LevelUp are measured by the same code, study/sweep.tcl (``make study``), on the netlists that ``signoff extract`` writes for the candidates and on the kit's own netlist of the LevelUp (sg13g2_io.spi, simulated only). Each case is one ngspice process with one thread, in a folder of its own under build/study/sweep. The sweeps run at the typical corner (tt, 25 C) and the slow corner (ss, 125 C) with VDDH at 3.3 V.

A is a straight ramp between 0 and VDDL with a 20 to 80 percent time of 30 ps. This is about the edge of the kit's sg13g2_inv_1 at tt and 1.2 V driving the input of irv_lsup_dcvs, 32.7 ps rising and 24.0 ps falling (``tclsh study/probes/kit_edge.tcl`` at commit 69f9ef7). A falls once before the measured pulse, so the latch enters it in a state reached by a transient, and then rises and falls with a half period of 60 ns. The load sweep takes 5, 20, 100 and 500 fF and 1 pF at VDDL 1.2 V, and the VDDL sweep takes 0.9, 1.0, 1.08, 1.2 and 1.32 V at 20 fF. Delays run from A at half VDDL to X at half VDDH, and slews from 20 to 80 percent of VDDH. A case in which X does not reach 90 percent of VDDH (or 10 percent on the fall) within the half period reads "no switch" in every figure.

The energy per edge is the charge drawn from each supply over the half period that follows the edge, times the supply's voltage, less the static current over the same window. It is given as drawn, with the load included. On the rising edge the load takes C VDDH\ :sup:`2` from VDDH, half of it stored and half lost in the output PMOS, and on the falling edge it takes nothing. The cell's own energy is therefore the VDDH figure less C VDDH\ :sup:`2` on the rising edge and the VDDH figure on the falling edge. The load's part is given in a column of its own and is never counted twice. An energy reads "not settled" when X is not within 0.1 percent of its rail in the last 10 ns of the half period, where the static current is taken.

The static current is the mean current from each supply over the last 10 us of a 100 us run in which A is held after one edge, so each state is reached by a transient. X is shown where the state reached is not the one named. The DC transfer is one continuous sweep of A from 0 to VDDL, back to 0 and up again in 5 mV steps, because in trial runs separate sweeps that started from an operating point found the wrong branch of the CCDCVS at 0.9 V. The threshold on the way down is taken from the first fall and the one on the way up from the second rise. Every transient, static and VDDL-off deck integrates by Gear's method, since the trapezoidal rule let the supply currents ring far above the static current in trial runs.

A candidate converts at a VDDL when X follows both edges of A within the 60 ns half period into 20 fF. The lowest converting VDDL is found by bisection over 0.20 to 1.32 V in 10 mV steps, in 7 steps. This is a figure of the pulse and its half period, not of DC conversion, which continues below it (sections 6.7 and 6.8).

With VDDL off, VDDL is held at the corner's value for 1 us with A held low or following VDDL, and then falls to 0 V in 1 us, A with it. The run continues for 1 s, and the VDDH current and X are read 1 us, 10 ms and 1 s after VDDL reaches 0 V. X is "high" above 90 percent of VDDH, "low" below 10 percent and "between" otherwise. The latch then moves on femtoamps, so these decks lower gmin to 1e-18 and set reltol to 1e-5. One case is repeated at gmin 1e-19 and gives the same states.

The plots below show the delay against load and against VDDL, and the DC transfer at the typical corner.

.. image:: plots/delay_load.svg
   :alt: Rise and fall delay against load, tt 25 C and ss 125 C, VDDL 1.2 V

.. image:: plots/delay_vddl.svg
   :alt: Rise and fall delay against VDDL, tt 25 C and ss 125 C, 20 fF

.. image:: plots/transfer.svg
   :alt: X against A, up and down sweeps, tt 25 C

.. include:: lsup_sweep.rst

7. Choice
=========

The winner is chosen by the rule of the plan. Among the candidates that flip at the contention case at ss and sf (study/contention.csv, every row passing) and draw less than 5 nA in both input states (from VDDH and VDDL together, the larger of the typical and slow corners at VDDL 1.2 V), the winner has the lowest product of mean delay and switching energy at 20 fF, VDDL 1.2 V and the typical corner. The energy is the cell's own, drawn from both supplies and averaged over the two edges, with the load's C VDDH\ :sup:`2` taken off the rising edge. A product within 2 percent of the lowest goes to the smaller area. The rule is study/choice.tcl, with its cases in tests/choice.test, and section 6.11 gives its table.

irv_lsup_dcvs wins. Converter-2 is excluded by its static current with A high, which flows from VDDL through the pseudo-inverter. Converter-1 is close in energy but slower on the rising edge, because its pass devices N5 and N6 load the latch nodes. The CCDCVS is the slowest, since its pass devices MN3 and MN4 oppose the pull-downs (section 4). The kit's sg13g2_LevelUp, with its 1.9 um pull-downs and its thin-oxide input inverter, is faster than every candidate on the falling edge and slower than the DCVS on the rising edge, and it draws about 1.7 times the DCVS's energy per edge.

Converter-1 and converter-2 also take charge from the driver of A, because N5 connects A to the latch node V02. The sweep counts only the VDDH and VDDL sources, so that charge is left out of their energy. It would add to a figure that already loses, and the choice does not change.

8. irv_lsup_1
=============

8.1 Circuit
-----------

irv_lsup_1 is the DCVS of irv_lsup_dcvs with a VDDL-off default. With VDDL at 0 V both pull-downs are off, and leakage alone decides the latch. Every enable of the library is active low, so the default drives X high and leaves every driver behind the converter disabled at the corners and temperatures of section 8.4. The devices are listed below (W/L in micrometres).

.. table:: Devices of irv_lsup_1

   ======  ============  =========  =====================  ==================================================
   device  model         W/L        drain, gate, source    purpose
   ======  ============  =========  =====================  ==================================================
   MPI     sg13_hv_pmos  1.0/0.40   AN, A, VDDL (island)   input inverter
   MNI     sg13_hv_nmos  0.6/0.45   AN, A, VSS             input inverter
   MN1     sg13_hv_nmos  2.25/0.45  QB, A, VSS             pull-down, two fingers
   MN2     sg13_hv_nmos  2.25/0.45  Q, AN, VSS             pull-down, two fingers
   MP1     sg13_hv_pmos  0.30/0.40  Q, QB, VDDH            latch
   MP2     sg13_hv_pmos  0.30/0.40  QB, Q, VDDH            latch
   MPL     sg13_hv_pmos  5.8/0.40   Q, VDDH, VDDH          leaker, off, three fingers
   MNW     sg13_hv_nmos  0.30/3.0   QB, Q, VSS             weak pull-down of QB
   MPO     sg13_hv_pmos  2.0/0.40   X, QB, VDDH            output inverter
   MNO     sg13_hv_nmos  0.9/0.45   X, QB, VSS             output inverter
   ======  ============  =========  =====================  ==================================================

MPL leaks Q up against the leakage of MN2. It is sized against the worst ratio of NMOS to PMOS leakage per micrometre, 1.27 at ss and -40 C, with a margin of 2, so its width is 2 x 1.27 x 2.25 = 5.7, drawn as 5.8. A leaker alone is not enough. Once Q is high, QB is still held high by the leakage of MP2 wherever the PMOS leaks more than the NMOS, and X stays low. MNW, gated by Q, pulls QB down. It must stay weak, because it opposes QB's rise on every falling edge of A, and its gate loads Q.

8.2 Pull-down width and MNW
---------------------------

The default slows the falling edge, so the pull-downs were widened by the sizing rule of section 4 with MPL and MNW in place, the leaker scaled with them. The table below comes from the schematic probe ``tclsh study/probes/lsup_default.tcl``, with 20 samples at -40, 25 and 125 C, VDDL 1.08 V and VDDH 3.6 V, run at commit 42723cb.

.. table:: Worst delays with the default in place (schematic)

   ========  =========  ======  ===========  ===========
   MN1, MN2  MNW        corner  rise (ns)    fall (ns)
   ========  =========  ======  ===========  ===========
   1.75      0.30/3.0   ss      no switch    no switch
   1.75      0.30/3.0   sf      no switch    no switch
   2.0       0.30/3.0   ss      1.971        4.581
   2.0       0.30/3.0   sf      2.222        no switch
   2.25      0.30/3.0   ss      1.503        3.192
   2.25      0.30/3.0   sf      1.596        3.263
   2.25      0.30/0.45  ss      no switch    no switch
   2.25      0.30/0.45  sf      no switch    no switch
   2.25      0.30/10    ss      1.793        4.837
   2.25      0.30/10    sf      2.017        4.873
   ========  =========  ======  ===========  ===========

The candidate's 1.75 no longer flips, and 2.0 fails at sf, so irv_lsup_1 takes 2.25. A short MNW stops the flip. A 10 um MNW is slower than a 3 um one, because its gate loads Q with about 3 um\ :sup:`2` of thick oxide, so MNW is 0.30/3.0.

The same probe gives X 1 s after VDDL falls from A low, with and without each part of the default, with VDDL at the corner's value before it falls.

.. table:: X after 1 s from A low, in volts (schematic)

   ======  ======  ======  ==========  ==========  ==========
   corner  VDDH    temp    both parts  no MPL      no MNW
   ======  ======  ======  ==========  ==========  ==========
   tt      3.3     25      3.300       3.300       3.233
   tt      3.3     125     3.300       3.300       3.147
   ss      3.0     25      3.000       0.000       0.629
   ss      3.0     125     3.000       3.000       2.942
   sf      3.6     25      3.600       3.600       0.000
   sf      3.6     125     3.600       3.600       0.000
   ======  ======  ======  ==========  ==========  ==========

Without MPL, X stays low at ss and 25 C, which the planted fault lsup_no_leaker relies on. Without MNW, X stays low at sf. The bench of section 8.4 covers both input states on the extracted netlist.

8.3 Layout
----------

irv_lsup_1 is 25 sites wide, 12.00 by 6.72, or 80.64 um\ :sup:`2`, within the goal of 95 um\ :sup:`2` (the kit's sg13g2_LevelUp occupies about 4.75 by 20.0 inside its I/O cells). The output inverter and the latch PMOS lie on the left, with MNW in a row of its own under MNO. The VDDL island follows, with MPI, its tie and the via to the VDDL pin on the Metal2 track at x = 5.28. The NMOS chain (MNI, MN1, MN2) lies on the right under the three fingers of MPL. MNW is 3.68 long with its contacts, and together with the island's clearance of 2.42 it fixes the island's place, so a 24-site cell leaves the PMOS 0.30 short. A reaches three interior Metal2 tracks and X four.

8.4 Specification rows
----------------------

The rows of the specification on irv_lsup_1 are met on the extracted netlist at every corner. The benches are benches/lsup_static.sp, lsup_cross.sp, lsup_off.sp and lsup_default.sp. The figures below are from the whole run of CI (``signoff run signoff/irv.toml``) on a clean clone of commit 266d095, read from its spec table and bench logs.

.. table:: irv_lsup_1 against the specification (extracted)

   ========================  ===================  ==================================  =============================
   row                       limit                worst                               where
   ========================  ===================  ==================================  =============================
   lsup_static_low           at most 5 nA         0.188 nA                            slow corner
   lsup_static_high          at most 5 nA         0.053 nA                            slow corner
   lsup_contention           1 in every sample    1, with the slowest fall 3.815 ns   skew corner, 25 C
                                                  and the slowest rise 1.634 ns       skew corner, 125 C
   lsup_off_default          1                    1                                   every corner at 25 and 125 C
   lsup_vddl_off, stretch    at most 1 uA         3.87e-5 uA, read 1 s after VDDL     slow corner
                                                  reaches 0 V
   lsup_off_default_cold,    1                    0 at the typical and slow corners,  -40 C
   stretch                                        1 at the skew corner
   ========================  ===================  ==================================  =============================

While the latch releases from A low, the VDDH current exceeds 1 uA for milliseconds at the typical corner and for a large part of the first second at the skew corner.

The cold default is printed and does not bind. At -40 C the leakage is far smaller, and the release takes longer than 1 s at two of the three corners. At fast NMOS with slow PMOS (fs) and 25 C the default fails in some mismatch samples, and no row covers that process.

The benches reach each state by a transient. lsup_default.sp and lsup_off.sp lower gmin to 1e-18, because the latch then moves on femtoamps. The sweep's repeat of one case at gmin 1e-19 gave the same states as at 1e-18, and currents within 10 percent (section 6.9). lsup_static.sp, lsup_off.sp and the sweep integrate by Gear's method, because with the trapezoidal rule the supply currents ring from one time step to the next, far above the settled current.

Two faults are planted in copies of the project by the whole sign-off run. tests/faults/lsup_input_on_vddh.patch ties MPI and its island to VDDH in the schematic and the layout, and must fail lsup_static_high. tests/faults/lsup_no_leaker.patch removes MPL from both, and must fail lsup_off_default.

9. Independent checks
=====================

Every kind of figure of section 6 is measured at one point by a deck of its own under study/check, written apart from study/sweep.tcl. Each deck uses .meas statements and fixed sources, and prints its figures by name. The decks test (tests/decks/decks.test, CI stage decks) runs each deck and the sweep code at the same point on the extracted candidates and requires every figure to agree within 10 percent. Each point is chosen where the two figures of a pair (the rising and falling edges, the two input states or the two supplies) differ by more than 30 percent, and the test shows that the sweep's pair given in the wrong order disagrees. The lowest converting VDDL is checked by study/check/converts.sp, which must find irv_lsup_dcvs converting at the sweep's lowest VDDL at the typical corner and not converting 10 mV below it.
