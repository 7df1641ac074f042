# Random-bit study

This study settles the circuit of gsb_trng_1 before it is drawn: how the cross-coupled pair is released,
its offset and noise, and a strength trim inside the cell that covers every sample's offset in steps
under half the noise. It simulates schematics with the kit's models at the specification's three
corners, without layout parasitics, so none of its figures stands for a row of the specification. The
drawn cell is judged by benches/trng.py, which signoff runs on the extracted netlist.

`make -C study/trng` runs every stage (`make -C study/trng trim` runs one); each writes CSV files under
results/, which are committed and say which stage wrote them. Every ngspice run has one thread and its
own folder, the stages share the cores, mismatch samples use the kit's mos_tt_mismatch, mos_ss_mismatch
and mos_ff_mismatch sections with `.option seed` 1000 to 1199, and nothing depends on the time a run
takes. The loop stage needs the project's .venv (`make lib` or `make .venv/installed` at the top).

| stage | writes | what it runs |
| --- | --- | --- |
| compare | compare.csv, offsets.csv | both latch cores at three corners: node capacitance, 200 offsets, regeneration from 10 uV to 10 mV |
| energy | energy.csv | both cores over one 4 ns clock period at typ |
| legs | legs.csv | one trim leg of five lengths on each core, nominal devices |
| trim | steps.csv, noise.csv, nodes.csv | gsb_trng_1's CDL at every coarse and fine code, nominal devices |
| memory | memory.csv | the balance after a decision of each sign and a reset of 2 to 20 ns |
| samples | cover.csv, overlap.csv | cover over 200 samples and overlap over 10 samples, at each corner |
| offsets | offsets_typ.csv | each typ sample's own offset, for the loop |
| resolution | resolution.csv | gsb_trng_1's resolution time at each corner |
| noise | noise_transient.csv | the second noise estimate, transient runs with random sources |
| supply | supply.csv | gsb_trng_1's energy and charge a decision, and its balance under a supply dip |
| loop | loop.txt | `gusset-bits trng-loop` over steps.csv, noise.csv and offsets_typ.csv |
| drawn | drawn_energy.csv, drawn_resolution.csv | the drawn cell's energy a bit and resolution time, on its extracted netlist |

## How the balance is measured

The latch has no input, so every figure is a difference between its nodes TA and TB at the moment of
release. Equal and opposite charge q is injected into TA and out of TB in a 2 ps pulse at the clock's
midpoint, and a bisection of 16 steps finds the charge at which the decision turns. The balance is the
latch's own difference, -2q/C, with C the differential capacitance of a node in reset,
2 Im(i / (vTA - vTB)) / w from an AC run at 1 GHz. A positive balance means the latch leans toward TA
high. The noise sigma is that of the difference a reset leaves, sqrt(2kT/C). Noise in the pair while it
regenerates adds to it, so this sigma is the smaller estimate and a step judged against it is judged
strictly. The stages run this deck and its bisections from study/trng/bisection.py, which is the
bench as first built; benches/trng.py now finds the same turning points by interpolation (The bench).

## The latch

Two ways of releasing a pair with the same devices (NMOS 1.0/0.5 um, PMOS 2.0/0.5 um) were compared.
In the equalized latch a transmission gate of 2.0/0.13 um devices shorts TA and TB while CLK is low,
so both sit at the trip point with the inverters conducting. In the precharged latch PMOS devices of
0.3/0.13 um pull both nodes to VDD while CLK is low and a clocked tail of 2.0/0.13 um releases them.
In an earlier run of the compare stage with a gate of 0.3/0.13 um, one typ sample found no balance
within 200 mV: its pair had latched before the release, so the gate was widened.

| latch | corner | node (fF) | kT/C sigma (mV) | offset sigma (mV) | largest of 200 (mV) | common mode at release, at 10% of VDD apart (V) | tau (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| equalized | typ | 27.3 | 0.549 | 9.34 | 24.8 | 0.574, 0.519 | 117 |
| equalized | slow | 25.7 | 0.654 | 8.44 | 22.4 | 0.525, 0.474 | 201 |
| equalized | fast | 29.0 | 0.471 | 10.66 | 27.8 | 0.620, 0.564 | 71 |
| precharged | typ | 12.1 | 0.825 | 9.68 | 25.2 | 1.263, 0.527 | 107 |
| precharged | slow | 12.1 | 0.953 | 8.86 | 23.2 | 1.133, 0.480 | 181 |
| precharged | fast | 12.3 | 0.725 | 10.63 | 27.5 | 1.388, 0.576 | 66 |

Resolution is as fast in both: with the fit of compare.csv (t = t0 + tau ln((VDD/2) / v)) and a start
drawn from the kT/C noise, one decision in a million at slow takes longer than 4.17 ns in the
equalized core and 3.71 ns in the precharged one, the median 1.54 and 1.33 ns. The second noise
estimate is below, and the resolution of gsb_trng_1 itself under the trim. Over one 4 ns period at typ the
equalized core takes 45.4 fJ while it evaluates and 87.0 fJ in the 2 ns of reset, 132 fJ a bit, and
the precharged core 43.3 and 7.7 fJ, 51 fJ a bit (energy.csv).

The second noise estimate (noise_transient.csv) clocks each core through 300 decisions in three runs of
100, with a 4 ns period at typ, 6 ns at slow and 3 ns at fast. At each release a trrandom source
injects a Gaussian charge with the kT/C sigma, plus a known level of -2 to +2 of those sigmas in turn.
With the pair's noise on, white trnoise currents of 4kT C/tau into each node stand for the channel
noise of the regenerating devices; this is an assumption (the pair's conductance taken from tau, and
a noise factor of 1), since ngspice has no device noise in a transient run. The sigma of the decision
is then fitted to the share of TA wins at each level by maximum likelihood.

| latch | corner | sources | sigma at the decision over kT/C sigma | sigma (mV) |
| --- | --- | --- | --- | --- |
| equalized | typ | reset only | 1.40 | 0.769 |
| equalized | typ | reset and pair | 3.16 | 1.735 |
| equalized | slow | reset and pair | 2.36 | 1.543 |
| equalized | fast | reset and pair | 2.28 | 1.074 |
| precharged | typ | reset only | 1.48 | 1.221 |
| precharged | typ | reset and pair | 1.56 | 1.287 |

With the reset's charge alone the fit should return 1. It returns 1.40 and 1.48; the fit's own spread
over 300 decisions is about 15%, and the 2 ns reset of these runs leaves some memory of the previous
decision (see below), which flattens the curve. The excess was not pursued further. Note that the
estimate with the pair's noise is two to three times the kT/C sigma, so judging the trim's step
against kT/C alone is strict by about that factor if the assumed sources hold. Every run of the
precharged latch at slow and fast, and one of three at typ, stopped with ngspice's "timestep too
small", also with Gear integration, so that latch has no second estimate at those corners.

The equalized latch is chosen. Its nodes move by 55 mV at typ before regeneration against 0.74 V for
the precharged latch, so an imbalance of capacitance between them, from wiring or from trim legs,
moves its balance about 13 times less. Trim legs in its footers act through their conduction: the
step falls steadily with the leg's length. On the precharged latch's split tail a leg acts mainly
through its capacitance, and its step grows again beyond 5 um (legs.csv, charge in aC that balances one
0.15 um leg moved from one side to the other):

| leg length (um) | 0.13 | 0.5 | 1 | 5 | 10 |
| --- | --- | --- | --- | --- | --- |
| equalized, typ / slow / fast | 46.5 / 30.6 / 85.5 | 20.5 / 12.1 / 43.0 | 11.1 / 6.5 / 24.6 | 3.3 / 2.1 / 6.5 | 2.5 / 1.5 / 4.7 |
| precharged, typ / slow / fast | 75.8 / 61.0 / 97.0 | 29.5 / 20.2 / 43.3 | 9.4 / 5.3 / 16.0 | 4.5 / 5.0 / 4.0 | 11.8 / 11.2 / 13.4 |

The price is the equalized pair's current while CLK is low, which also flows when the latch idles in
reset. The controller therefore parks CLK high between bits.

## The trim

gsb_trng_1 (cells/gsb_trng_1/gsb_trng_1.cdl) returns the NMOS sources of each side through two footers
in series. The upper one (GA, GB) is weak, a 0.3/0.26 um device with its gate at VDD, and holds the
coarse legs. The lower one (HA, HB) is strong, 1.0/0.13 um, and holds the fine legs. A leg conducts
when its TRIM bit is high, makes its side's footer stronger and moves the balance toward that side's
node low.

| bits | legs | placement | unit |
| --- | --- | --- | --- |
| TRIM[5:0], coarse | 2^k units each, on GA when the bit is high and on GB when it is low (inverted inside the cell) | both sides, so the range is symmetric about codes 31 and 32 | 0.15/5.0 um |
| TRIM[12:6], fine | 2^k units each, on HA when the bit is high | side A only | 0.15/4.2 um |

The fine legs are long, narrow devices as the plan has them, but on the strong footer. On the weak
footer, in series stacks that would give 1/32 of a coarse unit, their steps came out irregular. The
coarse footer's steps are about three times larger at the ends of the code than in the middle, which
is why the overlap below is taken against the largest coarse step anywhere.

Nominal devices (steps.csv, noise.csv, nodes.csv; fine codes at coarse code 31):

| corner | node (fF) | kT/C sigma (mV) | coarse range (mV) | coarse step, least to largest (mV) | fine range (mV) | fine step, least to largest (mV) | largest fine step over sigma | fine range over largest coarse step |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | 26.2 | 0.561 | +36.7 to -36.9 | 0.74 to 2.31 | 5.69 | 0.023 to 0.090 | 0.160 | 2.46 |
| slow | 25.4 | 0.658 | +29.4 to -29.5 | 0.64 to 1.69 | 3.79 | 0.016 to 0.055 | 0.084 | 2.24 |
| fast | 26.2 | 0.496 | +58.6 to -58.8 | 1.13 to 3.81 | 11.02 | 0.040 to 0.188 | 0.379 | 2.90 |

The trim adds little to the node: 26.2 fF at typ against the bare equalized core's 27.3 fF, since the
legs hang on the footers and not on TA or TB, so the kT/C sigma is nearly unchanged. The fine steps
shrink by about four times over the fine range as its legs load the strong footer, so the largest is
always the first. They grow toward the ends of the coarse code, and the bench with bisection found the
largest at coarse code 63 at every corner, 0.180, 0.094 and 0.446 of the noise at typ, slow and fast
(The bench). benches/trng.py therefore measures the fine steps at coarse code 63.

With mismatch (cover.csv, 200 samples a corner; overlap.csv, 10 samples a corner). Cover is the reach
from the centre code (31, 0) toward zero over the sample's own balance there; the overlap is the least
fine range of coarse codes 0, 31 and 63 over the sample's largest coarse step:

| corner | offset sigma (mV) | largest offset (mV) | least cover | least overlap |
| --- | --- | --- | --- | --- |
| typ | 7.47 | 19.7 | 1.84 | 1.89 |
| slow | 6.82 | 17.8 | 1.65 | 1.75 |
| fast | 8.28 | 22.1 | 2.64 | 2.09 |

Every sample is covered at every corner, and the fine range overlaps at least 1.75 coarse steps, so
the loop never needs a carry. The latch with its footers has a smaller offset than the bare core
(7.5 against 9.3 mV at typ), since the footers degenerate the pair's NMOS.

### Memory of the previous bit

A decision leaves charge on the footers, which settle in nanoseconds, so the next balance depends on
which side won. Three changes made the rest of the dependence decay. The gating NANDs take CLK on the
device next to their output, an NMOS of 0.15/0.5 um on CLKN holds each NAND's inner node at VSS while
CLK is low, and inverters keep the NOR latch's held bit off the NAND outputs, which couple back into
TA and TB. Without the CLKN device the inner node of the side that lost keeps about 0.3 V through the
reset with slow transistors at -40 C, where MGA2's gate at the 0.5 V mid-level barely conducts, and
its charge reaches TA and TB at release. memory.csv gives the balance at the centre code after a
decision of each sign (nominal devices, 2 ns of evaluation, the noise sigma from each run's own node):

| reset (ns) | typ difference (mV, sigmas) | slow | fast |
| --- | --- | --- | --- |
| 2 | 1.730, 3.21 | 3.253, 5.14 | 1.605, 3.37 |
| 5 | 0.375, 0.70 | 0.702, 1.11 | 0.217, 0.45 |
| 10 | 0.037, 0.07 | 0.140, 0.22 | 0.009, 0.02 |
| 12.5 | 0.012, 0.02 | 0.064, 0.10 | 0.006, 0.01 |
| 20 | 0.000, 0.00 | 0.006, 0.01 | 0.006, 0.01 |

After a decision of 2 ns, CLK must therefore stay low for 12.5 ns at slow to bring the difference
under 0.14 of the noise sigma. The balance after a TA win is the lower one, so a short reset makes
successive bits alternate. In the readout block CLK is high for 37.5 ns between decisions, and after
such a settled decision 10 ns suffice (The drawn cell's reset, below).

### Resolution time

The resolution stage times gsb_trng_1's CDL at the centre code, with Q into 5 fF. It first finds the
code's turning point, the injected difference at which the decision turns, by a bisection of 17 steps
on the sign of TA - TB at the end of the run. It then injects starts of 30 uV, 100 uV, 300 uV and 1 mV
above that point as the equalizer opens, times each from the clock's midpoint until TA and TB are half
the supply apart and until Q rises through half the supply, and fits t = t0 + tau ln((VDD/2) / v).
Each start is taken from the turning point, since a start taken from zero would carry the code's own
balance with it. The search and the timed runs use the same 2 ps step and length, so that each start
is taken from the turning point that the timed runs themselves see. A start drawn from the kT/C noise
of the node's own capacitance then takes longer than t with the probability
sqrt(2/pi) (VDD/2) / sigma exp(-(t - t0) / tau) (resolution.csv, on the present CDL):

| corner | node (fF) | kT/C sigma (mV) | balance (mV) | tau (ps) | median (ns) | one in a thousand (ns) | one in a million (ns) | one in a billion (ns) | Q, one in a million (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | 28.30 | 0.539 | 0.225 | 149 | 1.20 | 2.13 | 3.16 | 4.19 | 3.23 |
| slow | 27.48 | 0.632 | 0.257 | 256 | 1.96 | 3.55 | 5.32 | 7.09 | 5.47 |
| fast | 28.29 | 0.477 | 0.615 | 93 | 0.79 | 1.36 | 2.01 | 2.65 | 2.03 |

Each run also times a start of 3 uV, ten times below the fit's least, as a second calculation of the
slope: at every corner its time lies within 1 ps of the fit's. The trim's footers make the cell slower
than the bare core (tau 256 against 201 ps at slow). The drawn cell's times are under The drawn cell.

## The calibration loop

gusset_bits/trng_loop.py (`gusset-bits trng-loop`, tested in tests/test_trng_loop.py) runs the plan's
controller over steps.csv and noise.csv at each corner, with the 200 own offsets of the typ samples
(offsets_typ.csv, used at every corner) and seed 1 (loop.txt). After reset the coarse code is set by
successive approximation, one window a bit, with the fine code where the search leaves margin at both
ends; the fine code then moves one step a window toward balance and never carries into the coarse
code. Each bit is drawn with the probability that the kT/C noise gives at the balance of its code.

| corner | window (bits) | windows to balance, mean / most | output bias after balance, mean / largest | samples that saturated or never balanced |
| --- | --- | --- | --- | --- |
| typ | 64 | 13.0 / 24 | +0.0002 / 0.0049 | 0 of 200 |
| typ | 256 | 12.4 / 24 | +0.0001 / 0.0027 | 0 of 200 |
| typ | 1024 | 12.4 / 25 | -0.0000 / 0.0027 | 0 of 200 |
| slow | 64 | 16.6 / 40 | +0.0002 / 0.0052 | 0 of 200 |
| slow | 256 | 14.7 / 31 | +0.0001 / 0.0025 | 0 of 200 |
| slow | 1024 | 15.0 / 33 | +0.0001 / 0.0015 | 0 of 200 |
| fast | 64 | 10.9 / 19 | +0.0006 / 0.0063 | 0 of 200 |
| fast | 256 | 11.1 / 19 | +0.0004 / 0.0074 | 0 of 200 |
| fast | 1024 | 11.2 / 19 | +0.0000 / 0.0219 | 0 of 200 |

Every sample balances; six of the windows are the coarse search. Note that long windows do not make
the bias smaller: with 1,024 bits the fine code rests for long stretches on the codes either side of
balance, and at fast, where a step is 0.38 sigma, a sample's bits follow their mean to 0.022. Windows
of 256 bits keep every sample under 0.008, so the controller counts 256 bits; start-up then takes
about 3,200 bits.

Against a published all-digital metastable generator in 45 nm CMOS (2.4 Gbit/s at 7 mW, about
2.9 pJ a bit), gsb_trng_1 is much slower and cheaper a bit. With the 15 ns period above it gives
67 Mbit/s. At typ a decision takes 53.6 fJ while CLK is high, and the reset draws 82.2 fJ in 2 ns
(supply.csv), about 34 uA; held for 10 ns that is about 0.41 pJ, so a bit costs about 0.46 pJ, some
31 uW at that rate. The estimate for the 10 ns reset scales the 2 ns run linearly, which overstates
it: clocked runs give 0.42 pJ on the schematic and 0.44 pJ on the drawn cell (The drawn cell).

## gsb_trngcap_1

gsb_trng_1 meets trng_cover and trng_step alone, and no latch node may leave it (R2-4), so
gsb_trngcap_1 holds no trim. Its use is the supply. The supply stage steps VDD down by 10 mV at the
clock edge and finds the balance moved by 1.33 mV at the centre code, 1.12 and 1.81 mV at the two ends
of the trim (supply.csv): 0.13 mV a millivolt, 2.4 noise sigmas for 10 mV. The latch itself draws
44.6 fC a decision with a peak of 274 uA, but that repeats at every decision and the trim takes it out.
Cells that switch at the same edge draw current that depends on their data, and the dip it leaves on
the shared rails would bias the bits toward that data. gsb_trngcap_1 therefore holds a thin-oxide MOS
decoupling capacitor between VDD and VSS, and the block places one on each side of gsb_trng_1, which
also keeps switching cells one cell away. Its width is set with the block from the block's own supply
run (step 6).

## The bench

benches/trng.py is a command bench (signoff/gusset.toml, bench trng) that fills the deck
benches/trng.sp and runs it once. For one run it measures the node capacitance, the balance at the
centre code (31, 0) and at the end of the trim that cancels it, and prints offset_mv and cover, the
reach from the centre toward zero over the centre's own offset. A corner run also measures the fine
codes at both ends of every carry at coarse code 63, where the trim stage finds the largest fine
steps, and prints step_over_noise, the largest step over sqrt(2kT/C). A mismatch sample prints cover
only, since trng_step is judged at the corners. The injection reaches TA and TB by their names inside
the cell (xdut.ta, xdut.tb).

The charge goes in as the equalizer opens, when its NMOS gate CLKN falls through half the supply; the
deck finds that time in a short run of its own, and prints it as opens_ps. A charge injected while the
equalizer still conducts is partly shared away, so a balance found then is larger than the difference
that the noise meets when the latch is released (the design review table, T-5). The bench first
injected at the clock's midpoint, 22 to 90 ps before the opening. The wider equalizer opens later, and
at the midpoint its steps grew by half. `signoff sim signoff/gusset.toml trng --schematic --samples 0`
gives, on both CDLs and with both decks:

| CDL | injected at | opening after the clock's start (ps), typ / slow / fast | step over noise, typ / slow / fast |
| --- | --- | --- | --- |
| equalizer NMOS 2 um, no discharge devices | clock's midpoint (10 ps) | | 0.182 / 0.094 / 0.449 |
| equalizer NMOS 2 um, no discharge devices | opening | 40.5 / 57.1 / 32.1 | 0.147 / 0.082 / 0.334 |
| present | clock's midpoint (10 ps) | | 0.342 / 0.137 / none, the end search's first pair misses its turning point at 153 mV |
| present | opening | 67.5 / 99.6 / 51.3 | 0.136 / 0.075 / 0.310 |

On the first CDL at fast, injecting 10, 20 and 40 ps after the midpoint gave 0.300, 0.326 and 0.408,
so the midpoint did not give the least step there either.

Its searches interpolate instead of bisecting. Near a turning point TA - TB is linear in the injected
charge until it nears 0.2 V, so each search reads TA - TB at 15 times of one transient. A first pair
of runs 100 mV apart stops half way through the window and is read at the latest time at which both
are still linear; the turning point found there is carried on to the window's end by the ratio of
the pair's gains. One run at that estimate and one just past it then give the balance by a line
through them at the window's end, and the two must decide opposite ways or the run fails. A sample
takes 8 transients against 18 for the bisection, and a corner run 35 against 654.

Before the cell was drawn, signoff ran the bench with bisection, and the charge at the clock's
midpoint, on the CDL of the 2 um equalizer (`signoff sim signoff/gusset.toml trng --schematic`):

| run | figure |
| --- | --- |
| typ, nominal | offset 0.195 mV, node 26.18 fF, noise 0.561 mV, largest fine step 0.101 mV at coarse 63, step over noise 0.180 |
| slow, nominal | node 25.36 fF, noise 0.659 mV, largest fine step 0.062 mV at coarse 63, step over noise 0.094 |
| fast, nominal | node 26.16 fF, noise 0.496 mV, largest fine step 0.221 mV at coarse 63, step over noise 0.446 |
| typ, signoff's 200 mismatch samples | least cover 1.59 |

The interpolating searches give, on the same CDL, step over noise 0.182, 0.094 and 0.449 and a least
cover of 1.593 over the same 200 samples; bisections refined to 16 and 20 steps agree with them within
0.7% on cover and 0.4 uV on the fine steps. tests/test_trng_bench.py runs the bench on the CDL at typ
and checks that runs 20 uV either side of each cover balance, and 1 uV either side of two fine
balances, decide opposite ways. The bisection's corner runs took 494 s of processor time together and
a sample about 7 s; the interpolating ones took 13 s and about 1.4 s on the CDL. The drawn cell's
figures are in the project's README.

## The drawn cell

The drawn stage (`make -C study/trng drawn`) runs the decks above on build/extracted/gsb_trng_1.spice,
which `signoff extract signoff/gusset.toml gsb_trng_1` must have written, with nominal devices. At typ
it clocks the cell through eight cycles of 10 ns low and 5 ns high with 50 ps edges and keeps the last
six, splitting the phases at the edges' midpoints. A kick of 0.2 uA into TA from 0.5 ns before until
1 ns after each rise starts the decisions, in one sign or in alternating signs. The held currents are
the means from 10 to 20 ns into each state after the cycles. Only the energy drawn from VDD is counted,
not that of the clock's driver (drawn_energy.csv, 66.7 Mbit/s):

| netlist | code (coarse, fine) | decisions | CLK low (fJ) | CLK high (fJ) | a bit (fJ) | power (uW) | held low (uA) | held high (nA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| drawn | 31, 0 | all TA | 368.8 | 81.9 | 450.8 | 30.1 | 29.45 | 52.5 |
| drawn | 0, 0 | all TA | 354.6 | 72.0 | 426.6 | 28.4 | 28.77 | 75.9 |
| drawn | 63, 127 | all TB | 371.3 | 58.9 | 430.2 | 28.7 | 29.13 | 3.7 |
| drawn | 31, 0 | alternating | 368.7 | 116.6 | 485.3 | 32.4 | 29.45 | 51.6 |
| schematic | 31, 0 | all TA | 360.9 | 72.0 | 432.9 | 28.9 | 29.45 | 47.0 |

The six kept cycles of a run differ by at most 0.17 fJ, or 6.26 fJ when the decisions alternate. A bit
of the drawn cell thus costs 0.45 pJ when Q keeps its value and 0.49 pJ when Q changes. A random
stream changes Q on half its bits and should lie between them, but was not run. Held high, the cell
draws 4 to 76 nA depending on the code and the bit it holds, against about 29 uA held low. Note that
the held low current is 29.45 uA on both netlists, and that the 34 uA of the calibration loop's
estimate above is the mean over the supply stage's 2 ns reset on the CDL before the equalizer's NMOS
was widened.

That estimate was held to the clocked runs by rerunning the supply stage's deck on both netlists.
Scaled linearly, as above, it lies 25% above the drawn cell's clocked figure and 15% above the
schematic's, since the first nanoseconds of a reset draw more than the held current (40.8 uA over the
2 ns on the drawn cell). A second calculation takes the 2 ns of each phase from the supply stage's run
and the rest of each phase at the held currents, and agrees with the clocked runs within 1%:

| netlist | clocked (fJ) | reset scaled (fJ) | over clocked | 2 ns, then held currents (fJ) | over clocked |
| --- | --- | --- | --- | --- | --- |
| drawn | 450.8 | 563.1 | 1.249 | 454.7 | 1.009 |
| schematic | 432.9 | 499.1 | 1.153 | 432.3 | 0.999 |

The resolution stage's runs on the drawn cell give these times (drawn_resolution.csv, whose last
columns repeat the CDL's figures from resolution.csv):

| corner | node (fF) | kT/C sigma (mV) | balance (mV) | tau (ps) | one in a thousand (ns) | one in a million (ns) | one in a billion (ns) | Q, one in a million (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | 30.64 | 0.518 | 0.717 | 159 | 2.28 | 3.38 | 4.48 | 3.68 |
| slow | 30.31 | 0.602 | 0.603 | 276 | 3.85 | 5.76 | 7.67 | 6.31 |
| fast | 29.70 | 0.466 | 1.032 | 98 | 1.45 | 2.13 | 2.81 | 2.28 |

The balances lie within 34 uV of those that signoff's trng bench finds with its 10 ps step (the
project's README), and the 3 uV start within 1 ps of the fit at each corner. The drawn cell's tau is 6
to 8% above the CDL's, and its wiring delays Q behind TA and TB by 0.15 to 0.55 ns, against 0.02 to
0.15 ns on the CDL. Q settles in 6.31 ns at slow for all but one decision in a million, so the cell
needs CLK high for 6.4 ns at slow, and the readout block's timing gives the latch's CLK to Q arc 6.4 ns.
The stage ran nominal devices only. The resolution and drawn stages took 9 minutes together on 8
cores beside a run of `make block`, and were not timed on two cores. The trim's steps and the cover of
the drawn cell are signoff's trng bench's (the project's README).

### The drawn cell's reset

benches/trng_reset.py starts the extracted cell from a held decision of each sign, set by .ic on TA
and TB with CLK high, holds CLK low for the block's 12.5 ns and finds the balance at release by the
bench's charge injection. signoff/trngreset.toml runs it at every crossing of 1.08, 1.2 and 1.32 V with
-40, 25 and 125 C at tt, ss and ff, and at ss, 1.08 V, -30 C, and holds the difference between the two
balances to 0.14 of the kT/C sigma, as the memory table above does. Its charge goes in at CLK's
midpoint, while the equalizer's NMOS still conducts, which overstates both balances and their
difference alike. Runs of `signoff sim signoff/trngreset.toml trngreset` on the cell of d9f2a4e:

| CLK low | devices | points | largest difference over the noise sigma |
| --- | --- | --- | --- |
| 12.5 ns | nominal | 28 | 0.0062 at slow; 0.0038 at ss, 1.08 V, -40 C |
| 12.5 ns | 20 mismatch samples at ss, 1.08 V, -40 C | 20 | 0.0205 |
| 10 ns (`--at reset_ns=10`) | nominal | 28 | 0.032 at slow |
| 5 ns (`--at reset_ns=5`) | nominal | 28 | 1.18 at ss, 1.08 V, -40 C; 20 of 28 over 0.14 |

After a settled decision, as in the readout block, where CLK is high for 37.5 ns between decisions,
10 ns of reset suffice at every crossing.

## What was not run

- The trim, samples, offsets, supply and loop stages ran on the CDL before the equalizer's NMOS was
  widened from 2 to 4 um and the NANDs' discharge devices were added, and were not run again; their
  tables describe that CDL. The memory, resolution and drawn stages ran on the present one.
- The study's stages inject their charge at the clock's midpoint; the trng bench and the resolution
  runs of the resolution and drawn stages inject it as the equalizer opens.
- The memory, resolution, supply and drawn stages use nominal devices only. The drawn cell's reset
  was run with 20 mismatch samples at one point only.
- The noise that the pair adds while it regenerates is estimated with assumed sources (below the
  latch table); signoff's bench uses the kT/C sigma alone.
- Ageing, supply noise from neighbours and temperature drift during tracking were not simulated.
- The controller is modelled in Python only; its RTL comes with the block.
