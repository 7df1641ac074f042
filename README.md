# gusset-bits

gusset-bits generates double-height (7.56 um) PUF, random-bit and tamper-sensor cells for IHP SG13G2.
The cells sit in pairs of 3.78 um sg13g2_stdcell rows (VSS, VDD, VSS from bottom to top) on the site
GsbSite2H, abut the kit's cells, and are routed by OpenROAD. Each cell is drawn by its own klayout.db
script from one rule table, rules/sg13g2.csv, with no PCell and no kit cell.

## Set-up and tests

    make lib
    make test

`make lib` builds every cell that exists and its views under build/. `make test` runs the rules check,
the tests and then `signoff run signoff/gusset.toml`, and fails unless the rules check passes and the
verdict is SIGNOFF PASS or SIGNOFF OPEN. Each
target first makes .venv from $PYTHON_EXE (a Python with the klayout module) with
--system-site-packages and installs the package with its test extras. CI runs `bash .ci/run`, which
checks the machine's tools, runs `make test` and prints the verdict and signoff/pending.

The project needs these tools of the machine:

| tool | use |
| --- | --- |
| signoff | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, Liberty and specification checks |
| KLayout's Python module, in $PYTHON_EXE | drawing the cells and reading layouts |
| $PDK_ROOT/ihp-sg13g2 | layer table, device limits, the kit's cells and DRC deck for the rules check, and the decks that signoff runs |
| Magic and Netgen | run by signoff for LVS and extraction |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. The library ends SIGNOFF OPEN while
signoff/pending lists unmet items, and it lists every cell, row and fault of the plan not built yet.

## Cells

| cell | what it is | ports | size (um) | area (um2) |
| --- | --- | --- | --- | --- |
| gsb_pufcell_1 | PUF bit: cross-coupled pair read through a PMOS transfer gate onto LBL, a dummy PMOS on QB | RWL_N LBL VDD VSS | 2.88 x 7.56 | 21.77 |
| gsb_refgen_1 | read reference: the bit's pull-up path with both PMOS on, against a load NMOS 1.5 times the bit line's load, with a reservoir PMOS capacitor on VREF | VREF VDD VSS | 4.80 x 7.56 | 36.29 |
| gsb_tap2h | n-tap to VDD under the middle rail, substrate taps to VSS under both outer rails | VDD VSS | 0.96 x 7.56 | 7.26 |

For comparison, the kit's sg13g2_dfrbpq_1 takes 48.99 um2, so one bit with its share of a tap every
38.4 um is under half a flip-flop. The areas are signoff's figures, from the run recorded below for
gsb_pufcell_1 and gsb_tap2h, and from a run of drc, abutment, lvs, pex, lef and original for gsb_refgen_1.

gsb_pufcell_1 holds one finger of each device in each half, so each device straddles the middle rail.
The QB side is the mirror image of the Q side on the device layers. Its devices are sg13_lv_nmos and
sg13_lv_pmos of 0.3/0.13 um in two fingers of 0.15 um. The dummy PMOS on QB has its gate at VDD and its
source at VSS, so that it leaks as the transfer gate does towards the low bit line. LBL is a Metal2 pin at
x = 0.24 um, RWL_N a Metal1 pin in the lower half.

gsb_refgen_1 draws its replica of the bit's pull-up path as one strip in the lower PMOS band, with pads
VREF, X, VDD, X and VREF: two fingers of MPT and two of MP1, each 0.15/0.13 um, on the bit's pads and
pitch. MP1's fingers share the VDD pad as the bit's MP1 shares it with MP2, so the extracted replica
fingers have the bit's w, l, ad, as, pd and ps. The reservoir MC (4.0/1.0 um) is four fingers of
1.0 um: one beside the replica and three in the upper PMOS band, on a gate line through the middle
rail. The load ML (0.45/1.0 um) lies under it in the lower NMOS band. VREF is a Metal2 pin at
x = 3.12 um. Both outer rails carry pSD, as the kit's cells do, since a one-site kit cell between two
cells without it is left with a rail piece under the area of pSD.k.

## Commands

| command | does |
| --- | --- |
| `gusset-bits rules check` | proves every row of rules/sg13g2.csv against the kit's DRC deck (doc/rules_check.rst); `make rules` runs it |
| `gusset-bits build --cell pufcell --l 0.13 --fingers 2 --style mirrored` | the library cell; other values of --l, --w (device width over all fingers) and --fingers give a variant such as gsb_pufcell_1_l150_f2_m, with the hand-written CDL's sizes replaced |
| `gusset-bits build --cell refgen --load-ratio 1.5` | the reference; another ratio gives a variant such as gsb_refgen_1_r200 for 2.0, whose CDL is the hand-written one with ML's width, 0.3 um times the ratio, put in |
| `gusset-bits build --cell tap2h` | the tap |
| `gusset-bits symmetry` | the mirror-symmetry check of the built bit, after `signoff extract signoff/gusset.toml gsb_pufcell_1` |
| `gusset-bits milestone` | whether signoff's last report reaches the first release |

`build` refuses, with one line and no file written, a finger under 0.15 um (Act.a), a length under
0.13 um (Gat.a1 and Gat.a2) or over 10 um (the kit's models), a value off the 0.005 um grid, fingers under 1, an unknown cell or
style, and a missing PDK_ROOT. The mirrored style draws one or two fingers; more fingers are refused.
For refgen it refuses a load ratio below 1.0 (1.0 itself builds, DR-8), a ratio that puts ML's width
off the grid or makes ML too wide to fit under the reservoir (over 3.2), --load-ratio on a cell without a
load, and --l, --w, --fingers or --style. A missing or unreadable value is refused in one line as well.

The mirror-symmetry check asks exact mirror equality of Activ, GatPoly, pSD, NWell and Cont about the
cell's vertical axis, and wiring capacitance of Q and QB within 2% in the netlist that signoff extracts.
Q and QB cross the axis in the wiring, which is drawn in the lower half and turned by 180 degrees, with Q
and QB exchanged, into the upper half.

## Measured

The times below are from `bash .ci/run` on fresh clones of main, with an empty HOME, on this machine:
once on its 8 cores and once held to 2 cores with `taskset -c 0,1`. Both runs ended SIGNOFF OPEN, with
every unmet item on signoff/pending, and the rules check passed on all 68 rows. The rules check was
timed once more on its own (`make rules`) in each clone, on the same cores.

| step | 8 cores | 2 cores | plan's share on 2 cores |
| --- | --- | --- | --- |
| set-up: .venv and the package with its test extras | 14 s | 17 s | 5 min for set-up, tests and rules check |
| `make lib`: build, LEF, `signoff extract` | 3 s | 3 s | 2 min |
| `make test`: `make lib` again, rules check, pytest (112 tests), `signoff run` | 114 s | 142 s | |
| rules check on its own | 37 s | 35 s | |
| pytest, within `make test` | 55 s | 62 s | |
| the three steps together | 131 s | 162 s | 60 min for all of CI |

On 2 cores, set-up, pytest and the rules check take 114 s of their 5-minute share. pytest holds one more
run of the kit's deck, on a copy of the table. The kit's deck runs the main and the extra rules in turn
for each of the two drawings, and the two drawings side by side, so more cores barely shorten it.

The 2-core run's report.json gives gsb_pufcell_1 6.03 fF of wiring capacitance (signoff's pex figure), and
`make symmetry` in the same clone measures 2.923 fF on Q against 2.934 fF on QB, 0.36% apart.

## Documents

- doc/rules_check.rst: the rule table and how the rules check proves it.
- doc/design_review.rst: each finding of the plan's design review with its case, fix and covering test.
- study/review2: short simulations of the six cases of the plan's second review.
- signoff/pending: every unmet item, with its reason.
