Double-height template
======================

Every zs cell is 7.56 um high, which is two 3.78 um rows of the kit, and a whole number of 0.48 um sites wide. The cells declare SITE zs_dh (CLASS CORE, 0.48 by 7.56 um, SYMMETRY Y) in lef/zs_dh_site.lef. A zs_dh row starts on an even CoreSite row. Those rows are R0, so the bottom rail of a zs cell is VSS, the middle rail VDD and the top rail VSS again.

A cell may be flipped about the x axis (MX), which leaves its rails in place. A cell in a VDDH column must not be mirrored about the y axis. The cells of a column are placed so that their VDDH tracks line up into one Metal2 trunk, and mirroring about the y axis would move a track from x to the cell width minus x. The cells' LEF therefore declares SYMMETRY X only.

The figures on this page are those of zs_lsup_1 (14 sites, 6.72 by 7.56 um), read from build/gds/zs_lsup_1.gds after ``zarva-lift draw all``. Each edge is fixed by the kit's row pattern or computed from the rule table. Another cell has the same rules behind its edges but its own x coordinates.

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

1. The lv column at the left edge, in a cell with 1.2 V devices. It holds them in the kit's NWell band, with an ntap1 under VDD.
2. A PWell gap for the hv nmos.
3. The VDDH NWell for the hv pmos, tied by its own ntap1 to the VDDH track.
4. A second PWell gap up to the right edge.

The gaps exist because an hv nmos must keep NW.d1 (0.62 um) from any NWell, and because the VDDH NWell must keep NW.b1 (1.80 um) from every NWell on another net. At the left this is the lv band. At the right, and at the left of a cell without lv devices, it is the band of the neighbouring cell, which reaches 0.24 um into this cell's outline, so such a gap is at least 2.04 um wide. The cell's generator places its devices and hands the template the right edge of the lv Activ and gate (none in a cell without lv devices), the span of the VDDH NWell and the right edge of the hv Activ. The template computes the remaining edges from these and raises TemplateError when the VDDH NWell breaks NW.b1 on either side or comes within NW.f of a ptap1 strip, or when the oxide comes within TGO.b of the right edge.

The VDDH NWell need not run the full height. In zs_lsup_1 it covers only the upper row, so the lower row is PWell across the whole cell and holds the two large pull-downs side by side, while the upper row holds the pmos between two narrow gaps.

Edges
-----

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - edge
     - zs_lsup_1 (um)
     - set by
   * - outline (prBoundary)
     - x 0 to 6.72, y 0 to 7.56
     - fewest sites that leave NW.b1 plus 0.24 um on both sides of the VDDH NWell and NW.d1 plus 0.24 um right of the last hv nmos
   * - lv NWell band
     - none
     - the cell has no lv device. The neighbours' bands end 0.24 um inside the outline at both edges.
   * - VDDH NWell, left and right
     - x 2.04 and 4.68
     - NW.b1 from the neighbours' bands at x 0.24 and 6.48, both met exactly
   * - VDDH NWell, bottom and top
     - y 3.54 and 7.17
     - NW.e1 (0.62 um) below the hv ntap1, and NW.f (0.24 um) from the upper ptap1 strip
   * - hv P+ Activ, left and right
     - x 2.66 and 4.06
     - NW.c1 (0.62 um) inside the VDDH NWell
   * - ThickGateOx
     - x 0.43 to 6.29, y 0.43 to 7.13
     - half of TGO.e (0.86 um) from every edge, so the oxide of a zs cell across any edge stays TGO.e away. It covers the whole cell inside that margin, because every device is thick.
   * - hv Activ limits
     - y 0.70 and 6.86
     - TGO.a inside the ThickGateOx
   * - lower row hv nmos
     - x 0.86 to 5.26, y 0.76 to 2.76
     - NW.d1 from the neighbour's band at the left, and NW.d1 (0.62 um) below the VDDH NWell at the top
   * - ptap1 strips (Activ)
     - y -0.15 to 0.15 and 7.41 to 7.71, x 0 to 6.72
     - kit row pattern, full width under both VSS rails
   * - ntap1, VDDH NWell (Activ)
     - y 4.16 to 4.46, x 2.66 to 4.06
     - the lowest Activ whose contact Metal1 keeps M1.b from the VDD rail
   * - pSD under VSS
     - y -0.18 to 0.18 and 7.38 to 7.74, x -0.07 to 6.79
     - kit row pattern, full width and 0.07 um past both edges
   * - pSD stubs, both edges
     - y 1.76 to 3.60 and 3.96 to 5.80, x -0.07 to 0.31 and 6.41 to 6.79
     - kit row pattern at the edges, pSD.a (0.31 um) wide inside the outline. pSD.k (0.25 um2) over the 1.84 um band height would need only 0.14 um.
   * - VDDH track (Metal2)
     - x 3.50 to 3.70, y 0 to 7.56
     - M2.a (0.20 um) wide, centred at x = (k + 1/2) x 0.48 um with k = 7, the track nearest the middle of the VDDH NWell

Tap contacts are 0.16 um squares on a 0.48 um pitch, starting 0.16 um from the strip's left end.

Edges and abutment
------------------

Both side edges carry the kit's row pattern in both rows: the ptap1 and pSD strips under VSS, the pSD bands of the pmos regions at both edges, and in a cell with lv devices the NWell band overhang at the left. A kit cell placed beside a zs cell therefore sees the same shapes as beside another kit cell. This matters most for sg13g2_fill_1, whose ptap1 pSD pieces are smaller than pSD.k on their own and only pass when they merge with the pSD of the cell next to them.

The pSD bands cannot run across the whole cell as they do in the kit's cells, because the gaps hold hv nmos. The hv pmos get their own pSD from the cell's generator, pSD.i1 (0.40 um) past their Activ along the gates and pSD.c at the diffusion ends.

The VDDH pin is the Metal2 track. It spans the full height, so the tracks of cells stacked in a column abut into one trunk.
