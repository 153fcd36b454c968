=====================================
Irvane 3.3 V row template (datasheet)
=====================================

1. Design
=========

Every Irvane cell is a single-height cell in a row of its own, built only from the thick-oxide devices sg13_hv_nmos and sg13_hv_pmos. The row is fed by VSS and VDDH on Metal1 rails, and rows are flipped in turn so that neighbouring rows share a rail. The NWell and pSD bands of a cell run flush to its side edges and to its top edge, so abutted cells and the flipped row above merge into one well. ThickGateOx covers the whole cell box. The template is the Magic Tcl file layout/template.tcl, and every layout script draws through it, so a shape that breaks a row rule is refused before any GDS is written.

2. Row and site
===============

The numbers below are in micrometres, with the origin at the lower-left corner of the cell. The kit's routing pitches are 0.42 for Metal1 (horizontal) and 0.48 for Metal2 (vertical).

.. table:: Row and site

   ==========================  =======================================  ==========================================
   item                        value                                    reason
   ==========================  =======================================  ==========================================
   site                        IrvSite, 0.48 by 6.72, SYMMETRY Y        one Metal2 pitch wide
   row height                  6.72 = 14 Metal2 pitches = 16 Metal1     lowest height that is a whole number of
                               pitches                                  both and leaves room for a VDDL island
   cell width                  a whole number of sites                  refused otherwise by irv::begin
   Metal1 rails                VSS centred on y = 0, VDDH on y = 6.72,  each cell draws its 0.30 half
                               0.60 wide, full cell width
   Metal1 pin tracks           y = 0.42 k for k = 2 to 14               tracks 1 and 15 lie within 0.22 of a
                                                                        merged 0.60 rail (M1.e)
   Metal2 tracks               x = 0.48 k, on the site edges            the kit's tech LEF (Metal2 OFFSET 0) and
                                                                        track file, so kit rows and Irvane rows
                                                                        route on one grid
   signal pins                 Metal1, a 0.21 bar on a pin track and    pin access from two Metal2 tracks
                               any straps of the same pin, taking Via1
                               on at least two interior Metal2 tracks
                               (0 < x < width)
   VDDL pin                    Metal2, 0.30 wide, centred on one        symmetric about y = 3.36, so a mid-row
                               interior Metal2 track, y = 2.52 to 4.20  Metal3 stripe crosses it in either flip
   ==========================  =======================================  ==========================================

The VDDL pin stands on its own Metal2 track and never on the shared rails. Metal1 that does not join a rail keeps 0.22 from it (y = 0.52 to 6.20), and Metal1 that joins one rail keeps that distance from the other.

A Via1 lands on a pin where a Metal1 shape of the pin holds the 0.19 cut with 0.05 of Metal1 beyond it on two opposite sides and 0.01 on the other two. A horizontal bar must therefore span the track by 0.145 on each side, and a vertical strap 0.21 wide takes the via anywhere along a run of 0.29. The edge tracks (x = 0 and x = width) are never counted, because a via there needs Metal1 beyond the cell edge and the track is shared with the neighbour. irv::pin refuses a pin that lands on fewer than two interior tracks. A three-site cell has only the interior tracks x = 0.48 and 0.96, so each of its pins must reach both.

Magic writes NOWIREEXTENSIONATPIN into every LEF. The keyword is obsolete since LEF 5.6 and OpenROAD warns about it, so irv::finish drops the line.

3. Wells, implants and diffusion
================================

The bands below hold for every cell. The limits on diffusion come from the well rules for devices inside ThickGateOx, which need 0.62 where a thin-oxide device needs 0.31.

.. table:: Wells, implants and diffusion

   ==========================  =======================================  ==========================================
   item                        value                                    rule
   ==========================  =======================================  ==========================================
   NWell                       y = 2.94 to 6.72, flush with the side    merges with neighbours and with the
                               edges                                    flipped row above
   NWell edge column           VDDH NWell within 0.62 of each side      NW.c1 of a neighbour's P+ Activ, NW.a of
                               edge, from y = 2.94 up, in every cell    a one-site filler (section 6)
   pSD                         y = 2.94 to 6.72, flush with the side    merges across abutment (pSD.a, pSD.b)
                               edges, with a hole 0.03 around any
                               NWell tie, whole along the top edge
   ThickGateOx                 the whole cell box                       TGO.e and TGO.f hold at every junction
   N+ Activ, substrate ties    y = 0.31 to 2.32                         NW.d1 and NW.f1 (0.62) to the NWell band,
                                                                        and to an island across the VSS rail
   P+ Activ, NWell ties        y = 3.56 to 6.10                         NW.c1 and NW.e1 (0.62) to the band's
                                                                        lower edge and to the top edge of an
                                                                        unflipped top row
   Activ to side edge          0.105 or more                            Act.b (0.21) across a junction
   GatPoly to side edge        0.09 or more                             Gat.b (0.18) across a junction
   Metal1, Metal2 to side      0.09 and 0.105 or more, rails aside      M1.b and M2.b across a junction
   ==========================  =======================================  ==========================================

The pSD band is drawn as a Magic mask hint, one rectangle for each piece. irv::psd_band cuts a hole 0.03 larger than each NWell tie and refuses a piece narrower than 0.31 (pSD.a). irv_tap is the only cell with such a tie. Its band stays whole along the top edge, because the abutment check places taps one site apart in neighbouring rows, and a band cut through to the edge then met the band of the row above only at a corner (pSD.a and pSD.b). Magic 8.3 writes only the first rectangle of a mask hint that was set while its DRC was off, so layout/build.tcl keeps DRC on. ThickGateOx is drawn as a mask hint over the whole cell box, so that abutted cells merge.

4. Ties and tap policy
======================

Ties are drawn with Magic's plain tie layers hvnsd and hvpsd, as in the kit's own standard cells. Magic's ntap layer is never used, because it writes nBuLay over the whole NWell of its cell and brings in rules NBL.c to NBL.f against every neighbour. The template refuses it.

Every cell is tapless except irv_tap and the VDDL island of a converter. irv_tap holds the kit's devices ntap1 (to VDDH) and ptap1 (to VSS) in its schematic, and LVS treats them as wires. Its NWell tie keeps 0.62 inside the cell's own well on every side (NW.e1), since a tap closes every row and has no neighbour on its outer side. This sets its width at four sites.

.. table:: Tap policy

   ==========================  ==========================================================
   rule                        value
   ==========================  ==========================================================
   taps in a row               one at the left end, one at the right end, and between
                               them a pitch of 30 or less
   distance to a tie           under 20 from any P+ or N+ Activ, measured inside the
                               well (LU.a, LU.b)
   island tie                  inside the converter, in its own island
   ==========================  ==========================================================

A tap at the right end is needed as well as the pitch. A row 57.6 wide with taps at x = 0 and 29.76 leaves Activ near x = 57 about 26 from a tie. The end taps also close the well at both ends of the row, where a signal cell's P+ Activ would otherwise lie only 0.155 inside the NWell edge (NW.c1).

5. VDDL island and VDDH strip
=============================

A thick-oxide PMOS with its source at VDDL and its body at VDDH has a threshold of about 1.29 V, which is more than VDDL. The converters therefore hold their VDDL input-stage PMOS in a separate NWell tied to VDDL, drawn with irv::vddl_island before any device. The island lies between y = 0.31 and 3.40 and keeps 1.80 from every VDDH NWell (NW.b1). A VDDH strip from y = 5.20 to 6.72 runs across the whole converter over the island, so the row's well is never cut. P+ Activ and the island's own tie therefore lie between y = 0.93 and 2.78.

The strip is 1.52 tall so that the strips of two flipped rows merge into an NWell 3.04 tall. The kit's DRC deck grows nBuLay under any NWell wider than 2.99 (NWell shrunk by 1.495 and grown by 0.495), so the nBuLay of two rows then forms one band along the shared VDDH rail. With the earlier strip from y = 5.88 (merged height 1.68), the nBuLay pieces of the wells beside a converter ended within 1.5 of each other, which broke NBL.b in the abutment check. The band lies 2.80 above the island top, more than NBL.d (2.20).

The island also keeps 2.42 from each side edge of its cell. That is the 0.62 edge column of section 3 plus the 1.80 of NW.b1. P+ Activ and NWell ties outside the island must lie in an edge column with its 0.62 margin.

A converter's VDDH NWell has no tie of its own, and its PMOS bodies sit on two ports (VDDL in the island, VDDH elsewhere). irv::wells therefore labels the VDDH NWell as a piece of the VDDH port, which the taps of the row join, so LVS can tell the two wells apart. irv::rails must be called before irv::wells.

6. Cells drawn in this template
===============================

Every library cell and the study's four candidates are drawn in this template, and the whole run of ``signoff run signoff/irv.toml`` checks the library cells with drc, abutment, lvs, pex, lef and original. The table below compares each library cell with the kit's 1.2 V cell of the same function. The aim is at most 2.2 times the kit's area, the row-height ratio of 1.78 with a margin for the pitch of the thick-oxide gates. Areas are those that the whole run reports for the layouts of commit 196d352. irv_inv_4 misses its aim and stands as a plan:area row in signoff/pending.

.. table:: Cells and the kit's cells

   ===========  =====  ==========  ===============  ==========  =====  ==========
   cell         sites  area (um2)  kit cell         area (um2)  ratio  aim, sites
   ===========  =====  ==========  ===============  ==========  =====  ==========
   irv_lsup_1   25     80.64       sg13g2_LevelUp   about 95    0.85   goal 95 um2
   irv_inv_1    3      9.68        sg13g2_inv_1     5.44        1.78
   irv_inv_4    8      25.80       sg13g2_inv_4     10.89       2.37   7, missed
   irv_buf_2    6      19.35       sg13g2_buf_2     9.07        2.13   6
   irv_mux2_1   12     38.71       sg13g2_mux2_1    18.14       2.13   12
   irv_ebufn_2  12     38.71       sg13g2_ebufn_2   18.14       2.13   12
   irv_tiehi    4      12.90       sg13g2_tiehi     7.26        1.78   4
   irv_tielo    4      12.90       sg13g2_tielo     7.26        1.78   4
   irv_tap      4      12.90       none
   irv_fill_1   1      3.23        sg13g2_fill_1    1.81        1.78
   ===========  =====  ==========  ===============  ==========  =====  ==========

The kit's sg13g2_LevelUp lies inside its I/O cells, about 4.75 by 20.0, and the kit's rows need no tap cell. The devices of each logic cell are listed below, with the sizes of the schematic. A device drawn in fingers is given by its total width.

.. table:: Devices of the logic cells

   ===========  ==================================================================================
   cell         devices (sg13_hv_nmos and sg13_hv_pmos, W/L in um)
   ===========  ==================================================================================
   irv_inv_1    NMOS 0.90/0.45, PMOS 2.0/0.40
   irv_inv_4    NMOS 3.6/0.45 in two fingers, PMOS 8.0/0.40 in four fingers
   irv_buf_2    first stage NMOS 0.90/0.45 and PMOS 2.0/0.40, second stage NMOS 1.8/0.45 in one
                finger and PMOS 4.0/0.40 in two fingers
   irv_ebufn_2  NOR2 NMOS 0.45/0.45 and PMOS 2.0/0.40 (two each), NAND2 NMOS 0.90/0.45 and PMOS
                1.0/0.40 (two each), enable inverter NMOS 0.45/0.45 and PMOS 1.0/0.40, output
                NMOS 1.8/0.45 and PMOS 4.0/0.40 in two fingers
   irv_mux2_1   select inverter NMOS 0.45/0.45 and PMOS 1.0/0.40, AOI22 NMOS 0.90/0.45 and PMOS
                2.0/0.40 (four each), output inverter NMOS 0.90/0.45 and PMOS 2.0/0.40
   irv_tiehi    diode-connected NMOS 0.45/0.45 holding the PMOS gate low, output PMOS 2.0/0.40
   irv_tielo    diode-connected PMOS 1.0/0.40 holding the NMOS gate high, output NMOS 0.90/0.45
   ===========  ==================================================================================

6.1 Inverters and buffer
------------------------

Both pins of irv_inv_1 must reach x = 0.48 and 0.96, and its output must join the two drains across the middle of the cell. The contacts therefore sit at the ends of the diffusions. The source contacts are at the outer ends (next to the rails), and the drain contacts are at the inner ends, so the Y strap runs only from y = 1.44 to 4.335. A lies above it, as a bar on Metal1 track 11 over the PMOS, fed from the poly contact in the middle of the cell. Y reaches x = 0.48 by a bar on track 5 over the NMOS.

irv_inv_1 is sized for equal rise and fall at the typical corner. On its extracted netlist, driven by a 150 ps ramp into 20 fF, it falls in 111 ps and rises in 115 ps (``signoff sim signoff/irv.toml inv_balance -D set=central``, layout of commit 4b53061), and the project row inv_balance holds the slower over the faster to 1.3 at that corner.

irv_inv_4 has four times the devices of irv_inv_1. The NMOS is two fingers of 1.8 and the PMOS four fingers of 2.0, and one poly bar in the gap between the rows joins all six gates. Seven sites cannot hold it. The P+ band is 2.54 tall, so three PMOS fingers give at most 7.62 of the 8.0 needed, and four fingers need at least 3.20 of diffusion (Act.c, Cnt.a and Cnt.f) where seven sites leave 3.15 inside the side clearances. Y is a Metal1 bar on track 9 across the cell and reaches all seven interior Metal2 tracks.

irv_buf_2 places its first stage at the left edge and shares the VSS and VDDH contacts between the stages. The NMOS diffusion steps from 0.90 under the first stage to 1.8 under the second, so the second stage's NMOS is one finger, and the PMOS row (AN, first gate, VDDH, two output fingers) fills the six sites to the side clearance.

6.2 Tri-state driver
--------------------

irv_ebufn_2 drives Z from a NOR2 (NG) and a NAND2 (PG) onto a 4.0/0.40 PMOS in two fingers and a 1.8/0.45 NMOS, with an inverter making TE from TE_B, so both output devices are off whenever TE_B is high. Neither row of twelve gates fits in one line of 12 sites, so two pairs are stacked. MND lies above MNT on the same TE_B gate, in two NMOS diffusions, and MPE lies above MPA in one PMOS column with the poly split between them, which fills the 2.54 of the P+ band exactly. The output stands at the right end, so no wire crosses Z. TE_B and TE run on poly bars over the PMOS, A on a bar in the gap and NG on a bar under the NMOS. The stacked floorplan costs some speed against the earlier 13-site cell, mostly through the longer NG, PG and TE wiring. At the middle point of the typical tables (0.4 ns, 40.5 fF) A to Z rises in 238 ps and falls in 242 ps against 232 and 236 ps, and Z is enabled high in 313 ps against 290 ps (``make char``, Liberty of commits 196d352 and 98cf5b5).

6.3 Multiplexer
---------------

irv_mux2_1 is a select inverter (SB = !S), an AOI22 (Y = !(A0 & SB | A1 & S)) and an output inverter (X = !Y). This structure was chosen over transmission gates because every input then reaches only gates, so the input capacitances do not depend on the state of the other inputs and no input sees the output load. The output inverter has the devices of irv_inv_1, which gives X the drive and balance of a 1x cell. The AOI22 stacks hold two devices of twice the width of a single pull, so they pull Y about as hard as a single 0.45 NMOS or 1.0 PMOS.

The select inverter lies at the left edge and the output inverter at the right. The S gates of the inverter and of the AOI22 stand side by side in both rows and share one poly contact. The AOI22's gates cannot keep one order in both rows, because its NMOS stacks put A0 and A1 next to Y while its PMOS pairs put A0 and SB there, so A1 crosses from the NMOS to the PMOS on a poly jog under the Y and A0 wires, and SB reaches its NMOS gate on a poly bar below the NMOS. The series nodes of the NMOS stacks are uncontacted diffusions 0.25 wide. The cell uses no Metal2.

6.4 Tie cells
-------------

Each tie cell holds its output through a channel, never through a rail wired to the pin. In irv_tiehi a diode-connected NMOS keeps the gate of the output PMOS at VSS, and in irv_tielo a diode-connected PMOS keeps the gate of the output NMOS at VDDH. Both devices of a tie share one gate column at the left, and the output leaves the drain as a Metal1 bar over the empty half of the cell, on track 10 (irv_tiehi) or track 4 (irv_tielo). The extracted netlists hold no junction diodes, so the Liberty leakage of both ties is zero.

6.5 Study candidates and filler
-------------------------------

The four up-converter candidates of the study (irv_lsup_dcvs, irv_lsup_ccdcvs, irv_lsup_conv1 and irv_lsup_conv2) are drawn in this template as well, with a VDDL island each. They form the cell set signoff/set-study.toml, which CI checks with drc, abutment, lvs, pex, lef and original, and the study report gives their floorplans and areas.

A one-site filler carries an NWell only 0.48 wide. It meets rule NW.a (0.62) because every neighbour brings an edge column of VDDH NWell at least 0.62 wide.
