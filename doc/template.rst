Double-height template
======================

Every zs cell is 7.56 um high, which is two 3.78 um rows of the kit, and a whole number of 0.48 um sites wide. The cells declare SITE zs_dh (CLASS CORE, 0.48 by 7.56 um, SYMMETRY Y) in lef/zs_dh_site.lef. A zs_dh row starts on an even CoreSite row. Those rows are R0, so the bottom rail of a zs cell is VSS, the middle rail VDD and the top rail VSS again.

A cell may be flipped about the x axis (MX), which leaves its rails in place. A cell in a VDDH column must not be mirrored about the y axis. The cells of a column are placed so that their VDDH tracks line up into one Metal2 trunk, and mirroring about the y axis would move a track from x to the cell width minus x. The cells' LEF therefore declares SYMMETRY X only.

The figures on this page are those of zs_lsup_1 (19 sites, 9.12 by 7.56 um), read from build/gds/zs_lsup_1.gds after ``zarva-lift draw all``. Each edge is fixed by the kit's row pattern or computed from the rule table. Another cell has the same rules behind its edges but its own x coordinates.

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

1. The lv column at the left edge. It holds the 1.2 V devices in the kit's NWell band, with an ntap1 under VDD.
2. A PWell gap for the hv nmos.
3. The VDDH NWell for the hv pmos, tied by its own ntap1 to the VDDH track.
4. A second PWell gap up to the right edge.

The gaps exist because an hv nmos must keep NW.d1 (0.62 um) from any NWell, and because the VDDH NWell must keep NW.b1 (1.80 um) from every NWell on another net. At the left this is the lv band. At the right it is the band of the neighbouring cell, which reaches 0.24 um into this cell's outline, so the right gap is at least 2.04 um wide. The cell's generator places its devices and hands the template the right edge of the lv Activ and gate, the x span of the VDDH NWell and the right edge of the hv Activ. The template computes the remaining edges from these and raises TemplateError when the VDDH NWell breaks NW.b1 on either side or the oxide comes within TGO.b of the right edge.

Edges
-----

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - edge
     - zs_lsup_1 (um)
     - set by
   * - outline (prBoundary)
     - x 0 to 9.12, y 0 to 7.56
     - fewest sites that leave NW.b1 plus 0.24 um right of the VDDH NWell
   * - lv NWell band, y
     - 1.75 to 5.81
     - kit row pattern
   * - lv NWell band, left
     - x -0.24
     - kit row pattern (0.24 um past the edge, merges with the neighbour)
   * - lv NWell band, right
     - x 1.32
     - NW.c (0.31 um) past the lv P+ Activ at x 1.01
   * - VDDH NWell, bottom and top
     - y 0.39 and 7.17
     - NW.f (0.24 um) from the ptap1 strips
   * - VDDH NWell, left
     - x 4.52
     - NW.d1 from the hv nmos Activ (the pull-downs end at x 3.90), then NW.b1 checked against the lv band (3.20 um)
   * - VDDH NWell, right
     - x 6.96
     - NW.c1 (0.62 um) past the hv P+ Activ, then NW.b1 checked against the neighbour's band at x 8.88 (1.92 um)
   * - hv P+ Activ, left and right
     - x 5.14 and 6.34
     - NW.c1 inside the VDDH NWell
   * - ThickGateOx, left
     - x 1.28
     - TGO.b (0.27 um) from the lv Activ, which here outweighs TGO.d (0.34 um) from the lv gate at x 0.67
   * - ThickGateOx, right
     - x 6.61
     - TGO.a (0.27 um) past the hv Activ
   * - ThickGateOx, bottom and top
     - y 0.43 and 7.13
     - half of TGO.e (0.86 um), so the oxide of a zs cell across the shared VSS rail stays TGO.e away. TGO.b from the ptap1 strip alone would give 0.42.
   * - hv Activ limits
     - y 0.70 and 6.86
     - TGO.a inside the ThickGateOx
   * - ptap1 strips (Activ)
     - y -0.15 to 0.15 and 7.41 to 7.71, x 0 to 9.12
     - kit row pattern, full width under both VSS rails
   * - ntap1 strip, lv column (Activ)
     - y 3.63 to 3.93, x 0 to 1.01
     - kit row pattern, ending at the right edge of the lv Activ
   * - ntap1, VDDH NWell (Activ)
     - y 1.01 to 1.31, x 5.14 to 6.34
     - NW.e1 (0.62 um) inside the VDDH NWell
   * - pSD under VSS
     - y -0.18 to 0.18 and 7.38 to 7.74, x -0.07 to 9.19
     - kit row pattern, full width and 0.07 um past both edges
   * - pSD bands, lv column
     - y 1.76 to 3.60 and 3.96 to 5.80, x -0.07 to 1.19
     - kit row pattern at the left edge, ending at pSD.c (0.18 um) past the lv P+ Activ or pSD.i (0.30 um) past the lv pmos gate, whichever is further
   * - pSD stubs, right edge
     - y 1.76 to 3.60 and 3.96 to 5.80, x 8.81 to 9.19
     - kit row pattern at the right edge, pSD.a (0.31 um) wide inside the outline. pSD.k (0.25 um2) over the 1.84 um band height would need only 0.14 um.
   * - VDDH track (Metal2)
     - x 5.42 to 5.62, y 0 to 7.56
     - M2.a (0.20 um) wide, centred at x = (k + 1/2) x 0.48 um with k = 11, the track nearest the middle of the VDDH NWell

Tap contacts are 0.16 um squares on a 0.48 um pitch, starting 0.16 um from the strip's left end.

Edges and abutment
------------------

Both side edges carry the kit's row pattern in both rows: the NWell band overhang at the left, the ptap1 and pSD strips under VSS, and the pSD bands of the pmos regions at both edges. A kit cell placed beside a zs cell therefore sees the same shapes as beside another kit cell. This matters most for sg13g2_fill_1, whose ptap1 pSD pieces are smaller than pSD.k on their own and only pass when they merge with the pSD of the cell next to them.

The pSD bands cannot run across the whole cell as they do in the kit's cells, because the gaps hold hv nmos. The hv pmos get their own pSD from the cell's generator, pSD.i1 (0.40 um) past their Activ along the gates and pSD.c at the diffusion ends.

The VDDH pin is the Metal2 track. It spans the full height, so the tracks of cells stacked in a column abut into one trunk.
