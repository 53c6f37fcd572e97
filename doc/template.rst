Double-height template
======================

Every zs cell is 7.56 um high, which is two 3.78 um rows of the kit, and a whole number of 0.48 um sites wide. The cells declare SITE zs_dh (CLASS CORE, 0.48 by 7.56 um, SYMMETRY Y) in lef/zs_dh_site.lef. A zs_dh row starts on an even CoreSite row. Those rows are R0, so the bottom rail of a zs cell is VSS, the middle rail VDD and the top rail VSS again.

A cell may be flipped about the x axis (MX), which leaves its rails in place. A cell in a VDDH column must not be mirrored about the y axis. The cells of a column are placed so that their VDDH tracks line up into one Metal2 trunk, and mirroring about the y axis would move a track from x to the cell width minus x. The cells' LEF therefore declares SYMMETRY X only.

The figures on this page are those of zs_lsup_1 (16 sites, 7.68 by 7.56 um), read from build/gds/zs_lsup_1.gds after ``zarva-lift draw all``. Each edge is fixed by the kit's row pattern or computed from the rule table. Another cell has the same rules behind its edges but its own x coordinates.

Rails
-----

.. list-table::
   :header-rows: 1

   * - net
     - layer
     - centre y (um)
     - y span (um)
     - x span
   * - VSS
     - Metal1
     - 0
     - -0.22 to 0.22
     - full width
   * - VDD
     - Metal1
     - 3.78
     - 3.56 to 4.00
     - full width
   * - VSS
     - Metal1
     - 7.56
     - 7.34 to 7.78
     - full width

The rails are 0.44 um wide and carry pins with SHAPE ABUTMENT, so they join the rails of the kit cells beside the cell. VDDH is never on a rail.

Columns
-------

A cell is laid out in columns from left to right:

1. The lv column at the left edge, in a cell with 1.2 V devices. It holds them in an NWell band on VDD, with an ntap1 under the VDD rail.
2. A PWell gap for the hv nmos.
3. The VDDH NWell for the hv pmos, tied by its own ntap1 to the VDDH track.
4. A second PWell gap up to the right edge.

The gaps exist because an hv nmos must keep NW.d1 (0.62 um) from any NWell, and because the VDDH NWell must keep NW.b1 (1.80 um) from every NWell on another net. At the left this is the lv band. At the right it is the band of the neighbouring cell. The kit's cells draw their band 0.24 um past their edges, but sg13g2_o21ai_1, sg13g2_nor2b_1, sg13g2_dlhq_1 and sg13g2_slgcp_1 reach up to 0.30 um, so every spacing to a neighbour's band is taken from 0.30 um inside the outline (NEIGHBOUR_OVERHANG in template.py, held to the kit's library by a test in tests/test_template.py). A right gap is therefore at least 2.10 um wide. The cell's generator places its devices and hands the template the right edge of the lv Activ and gate (none where the cell draws its own lv column), the span of the VDDH NWell and the right edge of the hv Activ. A cell whose lv column does not fit the kit's band, zs_lsdfrbp_1, sets lv_drawn and draws its own lv NWell, ntap1 and lv pmos implant, and the template then keeps only the oxide clear of the lv edges. The template computes the remaining edges from these and raises TemplateError when the VDDH NWell breaks NW.b1 to a neighbour's band or comes within NW.f of a ptap1 strip, or when the oxide comes within TGO.b of the right edge.

The columns need not run the full height. In zs_lsup_1 the lv band is cut down to the lv pmos and a strip up to its ntap1, and the VDDH NWell covers only the upper row, so that the two can lie diagonally 1.80 um apart, the lower row is PWell from the band to the right gap and holds both pull-downs in one Activ, and the upper row holds the pmos between two narrow gaps. The generator checks NW.b1 between every piece of the two wells itself.

Edges
-----

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - edge
     - zs_lsup_1 (um)
     - set by
   * - outline (prBoundary)
     - x 0 to 7.68, y 0 to 7.56
     - fewest sites that leave NW.b1 plus 0.30 um right of the VDDH NWell (5.54 + 2.10 = 7.64)
   * - lv NWell, round the lv pmos
     - x -0.24 to 1.23, y 1.75 to 3.37
     - the kit's band bottom, because a kit cell on the left may have N+ Activ up to NW.d below it at its edge, then NW.c (0.31 um) round the lv P+ Activ, and 0.24 um past the left edge as the kit's band is
   * - lv NWell, strip to the ntap1
     - x -0.24 to 0.65, y 1.75 to 4.17
     - NW.e (0.24 um) round the lv ntap1
   * - lv ntap1 (Activ)
     - x 0 to 0.41, y 3.63 to 3.93
     - the kit's strip height between the pSD bands, and 0.41 um long for Act.d (0.122 um2)
   * - lv nmos and pmos Activ
     - x 0.11 to 0.92, y 0.48 to 0.78 and 2.06 to 3.06
     - half of Act.b from the edge and pSD.c inside the pSD stub, the nmos pSD.j (0.30 um) above the VSS pSD strip
   * - ThickGateOx
     - x 0.43 to 7.25, y 0.43 to 7.13, less x 0.43 to 1.19 below y 4.20
     - half of TGO.e (0.86 um) from every edge. The notch keeps TGO.b (0.27 um) from the lv Activ and the lv ntap1 and TGO.d (0.34 um) from the lv gate.
   * - VDDH NWell, upper row
     - x 2.90 to 5.54, y 4.05 to 7.17
     - NW.b1 diagonally from the corner of the lv NWell at (1.23, 3.37), NW.c1 (0.62 um) round the hv P+ Activ, NW.f (0.24 um) from the upper ptap1 strip
   * - VDDH NWell, under the hv ntap1
     - x 3.025 to 5.54, y 3.54 to 4.05
     - NW.e1 (0.62 um) round the hv ntap1, and NW.b1 diagonally from the same corner of the lv NWell
   * - hv P+ Activ
     - x 3.52 to 4.92, y 4.67 to 6.53
     - NW.c1 inside the VDDH NWell
   * - hv ntap1 (Activ)
     - x 3.645 to 4.92, y 4.16 to 4.46
     - the lowest Activ whose contact Metal1 keeps M1.b from the VDD rail, starting where its NWell keeps NW.b1 from the lv band
   * - lower row hv nmos
     - x 2.30 to 5.92, y 0.71 to 2.66
     - at least NW.d1 from the lv NWell (1.85), moved right so that NA's drain lies under NA's Metal2 hop, and NW.d1 below the VDDH NWell at the top
   * - upper row hv nmos
     - from x 1.02 at the left, up to x 6.56 at the right
     - NW.d1 diagonally from the corner of the lv strip at (0.65, 4.17), and NW.d1 from the VDDH NWell
   * - ptap1 strips (Activ)
     - y -0.15 to 0.15 and 7.41 to 7.71, x 0 to 7.68
     - kit row pattern, full width under both VSS rails
   * - pSD under VSS
     - y -0.18 to 0.18 and 7.38 to 7.74, x -0.07 to 7.75
     - kit row pattern, full width and 0.07 um past both edges
   * - pSD, lv pmos
     - x -0.07 to 1.10, y 1.76 to 3.36, merged with the stub
     - pSD.c (0.18 um) round the lv P+ Activ and pSD.i (0.30 um) past the lv gate
   * - pSD stubs, both edges
     - y 1.76 to 3.60 and 3.96 to 5.80, x -0.07 to 0.31 and 7.37 to 7.75
     - kit row pattern at the edges, pSD.a (0.31 um) wide inside the outline. pSD.k (0.25 um2) over the 1.84 um band height would need only 0.14 um.
   * - VDDH track (Metal2)
     - x 4.46 to 4.66, y 0 to 7.56
     - M2.a (0.20 um) wide, centred at x = (k + 1/2) x 0.48 um with k = 9, the track whose Via1 lands on both the hv ntap1 and the joined pmos sources

Tap contacts are 0.16 um squares on a 0.48 um pitch, starting 0.16 um from the strip's left end.

Edges and abutment
------------------

Both side edges carry the kit's row pattern in both rows: the ptap1 and pSD strips under VSS, the pSD bands of the pmos regions at both edges, and at the left the NWell overhang of the lv band and its ntap1 under VDD. In zs_lsup_1 the band overhang covers y 1.75 to 4.17 only, and the kit cell on the left brings its own band and tap for the rest of its height. A kit cell placed beside a zs cell therefore sees the same shapes as beside another kit cell. This matters most for sg13g2_fill_1, whose ptap1 pSD pieces are smaller than pSD.k on their own and only pass when they merge with the pSD of the cell next to them.

The pSD bands cannot run across the whole cell as they do in the kit's cells, because the gaps hold hv nmos. The hv pmos get their own pSD from the cell's generator, pSD.i1 (0.40 um) past their Activ along the gates and pSD.c at the diffusion ends.

The VDDH pin is the Metal2 track. It spans the full height, so the tracks of cells stacked in a column abut into one trunk.

signoff's abutment check places the zs cells beside sg13g2_inv_1, sg13g2_dfrbp_1 and sg13g2_fill_1, and beside sg13g2_slgcp_1 and sg13g2_dlhq_1, whose bands reach furthest past their edges (0.30 um) and, for sg13g2_dlhq_1, start lowest (y 1.595 um).
