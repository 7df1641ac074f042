# Second review: six cases checked on the kit's models

The second review of the plan lists six cases found by reading. This folder checks each of them with the
shortest ngspice run, or a hand calculation where no circuit is involved. Only the PUF bit is being drawn,
so every circuit here is a schematic-level sketch built from sg13_lv_nmos and sg13_lv_pmos as the plan
describes it, simulated without layout parasitics and without mismatch.

## Sketches

| part | devices (W/L in um) |
| --- | --- |
| bit | cross-coupled pair of 0.3/0.13 NMOS and PMOS, PMOS transfer gate 0.3/0.13 from Q to the bit line, gate RWL_N = 0 V; every 0.3 um device as two fingers of 0.15 um |
| bit-line load | NMOS 0.15/1.0, gate at VDD |
| reference | two 0.3/0.13 PMOS in series, both gates at 0 V (the bit's P1 and the transfer gate), against an NMOS load 0.225/1.0 (1.5 times the bit-line load), gate at VDD |
| sensing replica (case 6) | the reference's PMOS path against a 0.15/1.0 load |
| trim unit (case 5) | one NMOS 0.15/0.13 as a MOS capacitor, source, drain and bulk grounded |

The bit's dummy PMOS (gate at VDD, off) and the seven deselected bits of a column are left out.

Corners are the specification's: tt at 1.2 V and 25 C, ss at 1.08 V and 125 C, ff at 1.32 V and -40 C,
with the models of cornerMOSlv.lib (sections mos_tt, mos_ss, mos_ff).

## Running

    ./run.sh

The script needs ngspice and PDK_ROOT (default /opt/pdk). It runs each deck in its own folder under
/tmp/review2, one ngspice process at a time, with the kit's .spiceinit and a corner.inc that sets the
model section, the supply and the temperature. It prints every figure as `deck corner name = value`,
deletes the run folder, and stops at the first deck whose log shows an error or an empty figure. The whole
run takes about 2 s. No waveform or raw file is written.

| file | case |
| --- | --- |
| case1_column_loads.sp | 1, bit line with one and two loads against the reference |
| case2_false_trips.py | 2, share of tamper sensors that trip (no circuit) |
| case5_trim_unit.sp | 5, gate capacitance of the minimum MOS capacitor and the trim step |
| case6_tamper_replica.sp | 6, sensing replica against the reference over supply and temperature |

## Results

| case | what was run | result | holds |
| --- | --- | --- | --- |
| 1, two loads on a column | case1_column_loads.sp, operating point at tt, ss, ff | with two loads a stored 1 settles 150 to 179 mV below VREF at every corner | yes |
| 2, tamper false trips sampled at typ only | case2_false_trips.py, normal distribution | 36.9% of sensors trip at 1.08 V and 125 C | yes |
| 3, sense latch never clocked at real levels | nothing, the sense latch is not built | not checked | not checked |
| 4, routed wires unbalance the TRNG latch | nothing, the TRNG latch is not built | not checked | not checked |
| 5, MOS capacitor units too coarse | case5_trim_unit.sp, AC point and gate ramp at tt | one minimum unit moves the balance by 9.3 mV against a limit of 0.32 mV | yes |
| 6, replica never crosses the reference | case6_tamper_replica.sp, supply and temperature sweeps at tt, ss, ff | the replica stays at least 57 mV above the reference everywhere, and the target line reaches 1.08 V at 205 C | yes |

### Case 1: two loads on a column

All figures are from case1_column_loads.sp.

| corner | VREF (V) | VBL1, one load (V) | VBL1, two loads (V) | margin_high, one load (mV) | margin_high, two loads (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.929 | 1.033 | 0.767 | 104 | -162 |
| ss | 0.850 | 0.940 | 0.700 | 90 | -150 |
| ff | 1.020 | 1.135 | 0.841 | 115 | -179 |

With one load the stored 1 clears the 50 mV bound at every corner. With a second load on the line the
stored 1 settles below VREF at every corner, so every 1 reads as 0, as the case says. A stored 0 leaves the
line within 4 uV of 0 V, so margin_low is VREF itself and the smaller margin is always margin_high. Note
that the one-load margin at tt (104 mV) is only 4 mV above the read_margin_mean bound of 100 mV, before
mismatch.

### Case 2: tamper false trips

The figures are from case2_false_trips.py. A sensor trips when the supply falls below its trip point, so at
the slow corner it trips when its trip point lies above 1.08 V.

| condition | mean trip point (V) | supply minus mean, in sigma | share that trips | expected trips in 200 samples |
| --- | --- | --- | --- | --- |
| ss corner, 1.08 V, 125 C | 1.075 | 0.33 | 36.9% | 73.9 |
| tt corner, 1.2 V, 25 C | 0.975 | 15 | 4e-51 | 0 |

The sensor of the case meets tamper_vtrip (0.975 V) and sits on the edge of tamper_hot (130 C) and of
tamper_spread (15 mV). A sampled run at typ alone cannot see its false trips, while a 200-sample run at the
slow corner would find about 74. Note that the locked row tamper_notrip asks for each corner's own supply
and temperature, while the plan runs every sampled row at typ, so the plan must say that this row is
sampled at every corner.

### Cases 3 and 4

The sense latch and the TRNG latch are not built, so neither case was simulated. For case 3, the levels
that the latch would see are those of case 1: VREF from 0.85 to 1.02 V and a stored 1 about 0.1 V above it,
not the 0 to 0.3 V that the case assumes. Only a stored 0 leaves the line near 0 V. For case 4, the
arithmetic is consistent (10 um at 0.15 fF/um is 1.5 fF, and 1.5 fF over 10 fF times 0.3 V is 45 mV), but
the wire capacitance and the node capacitance were not checked against the kit.

### Case 5: trim unit size

All figures are from case5_trim_unit.sp, at tt. The capacitances are from an AC point at 1 MHz. A slow
gate ramp (1.8 V in 1 us) of the same device in the same deck gives both within 0.2%.

| figure | value |
| --- | --- |
| gate capacitance, Vg = 1.2 V (inversion) | 0.311 fF |
| gate capacitance, Vg = 0 V (depletion, mostly overlap and fringe) | 0.204 fF |
| kT/C sigma, 10 fF, 300 K, one node | 0.644 mV |
| largest step, half that sigma | 0.322 mV |
| step of one whole unit, 0.3 V common movement | 9.33 mV (14.5 sigma) |
| step of one unit switched from inversion to depletion | 3.22 mV (5.0 sigma) |

The case holds. Even the smaller step, where only the capacitance that the switch changes counts, is ten
times the trng_step bound of 0.5 sigma. Note that design review DR-11 gives the noise as about 0.9 mV, which
is the differential figure of two 10 fF nodes. With that sigma the limit is 0.45 mV and the verdict is
the same. The plan should state which of the two trng_step uses.

### Case 6: tamper replica against the reference

All figures are from case6_tamper_replica.sp. The difference is the replica's level minus the reference's.

| process | supply sweep, 0.8 to 1.32 V at 25 C (mV) | temperature sweep, -40 to 175 C at 1.08 V (mV) |
| --- | --- | --- |
| tt | 103 to 221 | 122 at -40 C to 66 at 175 C |
| ss | 117 to 384 | 165 at -40 C to 76 at 175 C |
| ff | 80 to 98 | 104 at -40 C to 57 at 175 C |

The temperature sweeps reach their extremes at the ends. The difference keeps its sign over both sweeps
at every process, so this replica never crosses the reference and gives no trip anywhere in the swept
range. Heating narrows the gap but leaves at least 57 mV at 175 C.

The case's arithmetic also holds: 0.9 V at 25 C rising 1 mV/C reaches 1.08 V at 205 C. A trip at 1.08 V
between 130 and 175 C needs, at 1 mV/C, a trip point of 0.93 to 0.975 V at 25 C, or, from 0.9 V, a slope
of 1.2 to 1.71 mV/C.

## Limits of these runs

The sketches are schematic-level, without extracted parasitics, mismatch or the column's deselected bits,
and every figure is a DC operating point, a DC sweep, a small-signal AC point or a slow ramp. None of them stands for
a bench of the specification.
