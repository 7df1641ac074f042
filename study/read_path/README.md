# Read path study

These decks chose the column's load and the sense latch's circuit before layout. They simulate
schematics at the specification's corners without layout parasitics or mismatch, so none of them stands
for a bench of the specification. `./run.sh` runs both at tt, ss and ff and prints their figures; the
tables below are from that run, on the hand-written CDL of gsb_pufsa_1 and gsb_refgen_1 as committed with
this study.

## Load of the bit line

levels.sp holds a stored 1 (the bit's two PMOS, each two fingers of 0.15/0.13 um) against the column's
load and the reference's replica against a load 1.5 times wider, at an operating point. margin_high is
VBL1 - VREF and margin_low is VREF, since a stored 0 leaves the line near 0 V.

| load (um) | margin_high tt / ss / ff (mV) | margin_low tt / ss / ff (mV) |
| --- | --- | --- |
| 0.15/1.0 | 104 / 90 / 115 | 929 / 850 / 1020 |
| 0.3/1.0 | 362 / 339 / 390 | 411 / 370 / 458 |
| 0.6/1.0 | 106 / 96 / 117 | 176 / 157 / 199 |
| 0.15/0.5 | 324 / 321 / 332 | 535 / 453 / 616 |
| 0.3/0.5 | 133 / 114 / 154 | 200 / 173 / 233 |
| 0.15/0.3 | 250 / 189 / 282 | 305 / 250 / 369 |

The 0.3/1.0 um load gives the largest smaller margin at every corner, so gsb_pufsa_1 holds it and
gsb_refgen_1 holds 0.45/1.0 um. Note that the levels move with the bit's finger width: the same replica
drawn as one finger of 0.3 um instead of two of 0.15 um gives VREF 0.24 V instead of 0.41 V at tt, so
gsb_refgen_1 draws its replica exactly as the bit draws its devices.

## Sense latch on a shared reference

sense.sp clocks four latches together at the column's levels, two reading a stored 1 and two a stored 0,
all four on one VREF, with 10.2 fF on each bit line (eight rows of Metal2). The reservoir on VREF is a
PMOS capacitor 1.0 um long; the table gives three widths. The inputs near ground call for a PMOS input
pair, whose overdrive stays large at these levels.

| reservoir width (um) | corner | VREF before the edge (V) | VREF peak (V) | VBL1 (V) | CLK to Q, stored 1 (ns) | CLK to Q, stored 0 (ns) |
| --- | --- | --- | --- | --- | --- | --- |
| 0.15 | tt | 0.411 | 0.723 | 0.773 | 0.702 | 0.322 |
| 0.15 | ss | 0.369 | 0.647 | 0.713 | 1.166 | 0.513 |
| 0.15 | ff | 0.458 | 0.815 | 0.848 | 0.421 | 0.209 |
| 2 | tt | 0.411 | 0.634 | 0.773 | 0.449 | 0.322 |
| 2 | ss | 0.369 | 0.573 | 0.713 | 0.738 | 0.513 |
| 2 | ff | 0.458 | 0.716 | 0.848 | 0.264 | 0.209 |
| 4 | tt | 0.411 | 0.578 | 0.773 | 0.355 | 0.322 |
| 4 | ss | 0.369 | 0.521 | 0.713 | 0.579 | 0.513 |
| 4 | ff | 0.458 | 0.649 | 0.848 | 0.215 | 0.209 |

All four latches read their stored values in every run. The kickback of four latches lifts VREF toward
a stored 1, which slows that read: with the smallest reservoir it takes 1.17 ns at ss, over the 1.0 ns of
sense_delay. gsb_refgen_1 therefore held a 4.0/1.0 um reservoir at first; it is now three units of the
reference with 12 um2 of reservoir, for the reasons that doc/read_path.rst gives. The pufsense bench repeats this on the
extracted cells at every corner.
