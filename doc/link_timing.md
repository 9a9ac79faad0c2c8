# Timing a link

A link for timing is a driver cell, a length of 2 um TopMetal2 and a receiver sg13g2_inv_1 with a fixed load. Wulex writes the wire once, as one network object, both as SPEF for OpenSTA and as a SPICE subcircuit for ngspice, so both tools see the same segments. OpenSTA times the path with the kit's Liberty of the corner, and ngspice plays the same path back with the kit's transistor netlists and the same wire, including L'. The paths bench compares the two delays, from the input's 50% to the receiver output's 50%, for a rising and a falling input.

## Wire

R' and C' come from the kit's technology LEF, as for the eye model, and L' is a stated input (0.5 nH/mm in the timing set). The wire is cut into the fewest equal segments of at most 100 um. Each segment is R and L in series, then C to ground at its far end.

| SPEF item | content |
|---|---|
| units | `*T_UNIT 1 NS`, `*C_UNIT 1 PF`, `*R_UNIT 1 OHM`, `*L_UNIT 1 HENRY` |
| `*CONN` | the driver's output pin (O) and `receiver:A` (I) |
| `*CAP` | each segment's C at its far node |
| `*RES` | each segment's R between its two nodes |
| `*INDUC` | each segment's L, on the node pair of its R |

OpenSTA does not use `*INDUC`. An inductor on a node pair of its own would cut the RC path that OpenSTA times (a trial read 86 ps instead of 368 ps for one path), so Wulex writes each L on the node pair of its R, and the SPICE subcircuit puts the two in series. A tool that reads `*INDUC` as written would see R and L in parallel. Note that SPEF cannot carry a resistor to ground, so a terminated link or one with inserted shunt conductance is covered by the eye model alone, and a wire with G' > 0 is refused.

OpenSTA reads a SPEF with a dangling node without a warning and times that net as if it held no wire. sta/time_link.tcl therefore checks `report_parasitic_annotation` and fails unless the driver's net is fully annotated.

## Timing set

Each cell gets only lengths that it can legally drive at typ, slow and fast, by the max_capacitance and max_transition of the kit's tables, with the receiver's input slew inside its table. Past its table OpenSTA extrapolates without a warning. The slow corner sets most limits. tests/cases/timing_set.toml holds the set, the input ramp of 100 ps and the receiver's 10 fF load.

| cell | lengths (mm) |
|---|---|
| sg13g2_inv_1 | 0.5, 1, 3.25 |
| sg13g2_inv_8 | 1, 4, 8 |
| sg13g2_nand2_1 | 0.5, 1, 3 |
| sg13g2_nor3_1 | 0.5, 1, 1.25 |
| sg13g2_a21oi_1 | 0.5, 1, 2 |
| sg13g2_mux2_1 | 0.5, 1, 3.25 |
| sg13g2_xnor2_1 | 0.5, 1, 2 |

The X1 cells take their longest legal length in steps of 0.25 mm, and sg13g2_inv_8 stops at 8 mm. The test `timing_set_is_legal_at_every_corner` in tests/link_paths.rs times every link at every corner through OpenSTA with no violation or warning, and finds a violation at one corner or more for each X1 cell at 0.25 mm beyond its longest length. The test `timing_set_is_legal_with_wulex_libraries` times the same links with Wulex's committed libraries in lib/ (doc/liberty.md), again with no violation or warning at any corner.

## OpenSTA and ngspice

sta/time_link.tcl reads the kit's Liberty of the corner, the link's Verilog (side inputs tied to constants, as in the drivers bench) and its SPEF. It sets the input transition to 0.6 t_ramp, the 20% to 80% time of the linear ngspice ramp, which matches the kit's slew thresholds, and the output load. It prints the path delay for each input edge, the wire delay and any max_capacitance or max_transition violation, and writes SDF. A second session of the same script then reads that SDF instead of the SPEF and prints the same delays again.

decks/link_path.sp runs the same path in ngspice with the input ramp linear from 0 to 100% in t_ramp, at a largest step of 1 ps. The window of each edge is 1 ns plus four times OpenSTA's longer delay, and the receiver's output must have settled to within 1% of its rail before the next edge. The deck also records when the driver's output crosses 50% after the rising input, which must come before the receiver's output.

| name | figure | bound |
|---|---|---|
| `path_worst_error_pct` | worst (OpenSTA - ngspice)/ngspice over the judged paths | at most 10 (goal 5) |
| `paths_timed` | paths timed, two per link | at least 42 |
| `sta_warnings` | warning lines in the OpenSTA logs | 0 |
| `electrical_violations` | max_capacitance and max_transition violations | 0 |
| `sdf_readback_warnings` | warning lines when the SDF is read back | 0 |
| `sdf_readback_difference_ps` | largest difference between a delay read back from SDF and the one written | recorded |

Any error in an OpenSTA log fails the run. The bench prints its figures and then fails when it found a warning or a violation. A link that misses is left out of the figure only where signoff/pending lists it as `path:LINK/CORNER` (for example `path:nor3_1_1.25mm/slow`) with its measured error in percent, and a listed link that passes again fails the bench with a message to remove its row.

You run one corner with

```
cargo run --release -- bench paths --corner slow --jobs 2
```

and all three corners, which writes doc/results/link_timing.md, with

```
cargo run --release -- bench paths --full --report doc/results/link_timing.md
```

## Results

In the run named in doc/results/link_timing.md every path of the set is within 4.7% of ngspice at every corner (worst 3.74% at typ, 3.87% at slow and 4.63% at fast), OpenSTA reported no warning or violation, and the delays read back from SDF equal those written to the SDF's six digits in ns. OpenSTA is faster than ngspice on 109 of the 126 paths.

The wire delay that OpenSTA reports is the Elmore delay of the segmented RC from the driver's pin to the receiver's pin. For 1 mm the test `three_segment_spef_reads_cleanly_and_matches_elmore` reads 383 fs against 382.8 fs by hand. The driver's resistance does not enter that figure, because OpenSTA accounts for it in the driver's own delay through the effective capacitance.
