Rules check
===========

Every number that a layout script uses comes from one rule table, rules/sg13g2.csv. The rules check,
``gusset-bits rules check``, proves each row of that table against the kit's own KLayout DRC deck, so
that a layout script can trust it. It is the first command to run on delivery, and ``make test`` runs it
in CI.

The rule table
--------------

.. list-table:: Table 1. Columns of the rule table
   :header-rows: 1
   :widths: 12 60

   * - column
     - meaning
   * - key
     - the name that a layout script asks for, as in ``rules.get("M1.b")``
   * - rule
     - the kit rule that the row states, or for a template row the kit rule that bounds it
   * - kind
     - width, space, enclosure, extension, area or template
   * - side
     - min for a least value, max for a greatest value such as LU.b
   * - layers
     - the layers that the rule concerns
   * - value
     - um, or um2 for an area, on the 0.005 um grid
   * - section
     - the section of the kit's layout rules

The table has 58 kit rule rows and 19 template rows. The kit rule rows run from NWell up to Metal3,
whose rows V2.a to V2.c1 and M3.a to M3.d serve the trim lines of gsb_trng_1. Template rows fix the
frame of every cell: the site, the rails, the NWell and pSD bands, the tap strips and the distances from
a cell's edge. The rows Gat.a1, Gat.a2 and Act.a also set the least gate length and finger width that
``build`` accepts.

How a row is proved
-------------------

Each kit rule row is drawn as a small structure twice: once at the row's value, and once a single grid
step past it on the row's side, below a minimum or above a maximum. Each structure sits in its own 10 um
slot, in the net context that its rule needs. NW.b, for example, is drawn as two wells that each carry a
tie, joined in Metal1, so that they are one net. Structures with N+ Activ carry a substrate tie and
PMOS structures a well tie, so that the latch-up rules stay quiet. The latch-up rows reach 20 um and sit
in a band of 50 um slots, 30 um below the rest.

All structures at their value go into one GDS and all structures past it into another. The kit's
run_drc.py runs on both side by side, with the main and the extra rules and without the density rules.
Each marker of the merged report is mapped to the slot that holds its centre.

.. list-table:: Table 2. Verdict of a kit rule row
   :header-rows: 1
   :widths: 30 40

   * - found
     - verdict
   * - no marker at the value, and a marker of exactly the row's rule past it
     - pass
   * - any marker at the value
     - fail
   * - no marker past the value, or a marker of another rule there
     - fail
   * - a marker in no slot
     - the whole check fails
   * - a row whose rule the deck does not define, or that has no structure
     - fail
   * - a deck that did not start, did not log its end or wrote no report, a report that cannot be
       read or that holds a marker of a rule it does not define
     - the command stops with one line and exits 2

Template rows are drawn at their value only. Each is a frame of gsb_tap2h, drawn from the table, with
the row's own feature added where the frame lacks it (an Activ box 0.11 um from both edges for
template.edge_activ, for example). The frame sits between sg13g2_nand2_1 on its left and
sg13g2_fill_1 on its right, each stacked two high with the upper one flipped, as a pair of rows places
them. The row passes when its slot is clean. A template row is not stepped past its value, because a
step is often still legal (a 0.435 um rail is clean), and the kit rule that the row names proves the limit
in its own row.

Special cases
-------------

Four rows cannot be flagged by their rule alone, because a second kit rule covers the same figure.
The check asks for exactly both rules at those structures, and the second rule has its own row.

.. list-table:: Table 3. Rows flagged past their value by two rules
   :header-rows: 1
   :widths: 10 12 50

   * - row
     - also flagged by
     - reason
   * - Gat.a1
     - Gat.a
     - A 0.125 um NFET gate is a 0.125 um GatPoly line, and Gat.a limits every GatPoly line to 0.13 um.
   * - Gat.a2
     - Gat.a
     - The same for the PFET gate.
   * - V1.c
     - V1.c1
     - The extra rules' V1.c1 tests the 0.01 um enclosure of V1.c as well as its 0.05 um end cap.
   * - V2.c
     - V2.c1
     - V2.c1 tests the 0.005 um enclosure of V2.c as well as its 0.05 um end cap, as V1.c1 does for Via1.

The two latch-up rules measure differently in the deck. LU.a flags every part of a P+ Activ that lies
more than 20 um from a well tie, so its structure measures to the far edge of the P+ Activ. LU.b flags an
N+ Activ that no part of the grown substrate tie reaches, so its structure measures to the near edge. A
layout must keep the far edge of every P+ Activ within 20 um of a well tie.

Note that the deck derives a buried layer from any NWell wider than about 3 um in both directions, and
its NBL rules then fire on ties near the well's edge. The check's wells are narrower than that.

Density and antenna rules are not in the table. Density is judged over a chip's windows and antenna
ratios over routed nets, so neither has a simple structure. Neither is used by a layout script.

Result
------

On a run of the check with the kit's deck, all 77 rows pass and no marker lies outside a slot. The CI
run recorded in the README predates the Via2 and Metal3 rows and covers the 68 rows before them. The
output gives one line a row (key, kit rule, side, value, verdict) and a summary line.
