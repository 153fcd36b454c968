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
