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
   Metal2 tracks               x = 0.24 + 0.48 k                        one track through the middle of each site
   signal pins                 Metal1 bar, 0.21 tall, on a pin track,   pin access from two Metal2 tracks
                               taking Via1 with its 0.05 endcap on at
                               least two Metal2 tracks
   VDDL pin                    Metal2, 0.30 wide, centred on one        symmetric about y = 3.36, so a mid-row
                               Metal2 track, y = 2.52 to 4.20           Metal3 stripe crosses it in either flip
   ==========================  =======================================  ==========================================

The VDDL pin stands on its own Metal2 track and never on the shared rails. Metal1 that does not join a rail keeps 0.22 from it (y = 0.52 to 6.20), and Metal1 that joins one rail keeps that distance from the other.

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
                               edges, one rectangle or none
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

The pSD band is drawn as a Magic mask hint, and Magic keeps a single rectangle of a mask hint. A cell with an NWell tie under the band therefore draws no band at all, which is the case of irv_tap. ThickGateOx is drawn the same way, over the whole cell box, so that abutted cells merge.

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

A thick-oxide PMOS with its source at VDDL and its body at VDDH has a threshold of about 1.29 V, which is more than VDDL. The converters therefore hold their VDDL input-stage PMOS in a separate NWell tied to VDDL, drawn with irv::vddl_island before any device. The island lies between y = 0.31 and 4.08 and keeps 1.80 from every VDDH NWell (NW.b1). A VDDH strip from y = 5.88 to 6.72 runs across the whole converter over the island, so the row's well is never cut.

The island also keeps 2.42 from each side edge of its cell. That is the 0.62 edge column of section 3 plus the 1.80 of NW.b1. P+ Activ and NWell ties outside the island must lie in an edge column with its 0.62 margin. These helpers are covered by unit tests only, because no cell with an island is drawn yet.

6. Cells drawn in this template
===============================

The cells below are drawn and checked by the whole run of ``signoff run signoff/irv.toml``, where drc, abutment, lvs, pex, lef and original pass.

.. table:: Cells

   ===========  =====  ===========  ===========================================================
   cell         sites  area (um2)   contents
   ===========  =====  ===========  ===========================================================
   irv_inv_1    3      9.68         sg13_hv_nmos 0.90/0.45, sg13_hv_pmos 2.0/0.40
   irv_tap      4      12.90        NWell tie and substrate tie, each with two contact columns
   irv_fill_1   1      3.23         rails, NWell and pSD bands
   ===========  =====  ===========  ===========================================================

irv_inv_1 is sized for equal rise and fall at the typical corner. On its extracted netlist, driven by a 150 ps ramp into 20 fF, it falls in 110 ps and rises in 115 ps (``signoff sim signoff/irv.toml inv_balance``), and the project row inv_balance holds the slower over the faster to 1.3 at that corner.

A one-site filler carries an NWell only 0.48 wide. It meets rule NW.a (0.62) because every neighbour brings an edge column of VDDH NWell at least 0.62 wide.
