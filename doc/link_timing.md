# Timing a link

A link for timing is a driver cell, a length of 2 um TopMetal2 and a receiver sg13g2_inv_1 with a fixed load. Wulex writes the wire once, as one network object, both as SPEF for OpenSTA and as a SPICE subcircuit for ngspice, so both tools see the same segments. OpenSTA times the path twice, with the kit's Liberty of the corner and with Wulex's own library of the corner (doc/liberty.md), and ngspice plays the same path back with the kit's transistor netlists and the same wire, including L'. The paths bench compares each OpenSTA delay with the ngspice delay, from the input's 50% to the receiver output's 50%, for a rising and a falling input.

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

sta/time_link.tcl reads one Liberty of the corner, the link's Verilog (side inputs tied to constants, as in the drivers bench) and its SPEF. It sets the input transition to 0.6 t_ramp, the 20% to 80% time of the linear ngspice ramp, which matches the slew thresholds of both libraries, and the output load. It prints the path delay for each input edge, the driver's and the wire's delay and any max_capacitance or max_transition violation, and writes SDF. A second session of the same script then reads that SDF instead of the SPEF and prints the same delays again. The bench runs the script with the kit's Liberty in LINK/sta and with Wulex's library of the corner, lib/wulex_CORNER.lib, in LINK/sta_wulex. You give another folder of Wulex's libraries with `--libraries DIR`. Before its first run the bench reads the operating conditions of each corner's library (the process label, voltage and temperature of the group that `default_operating_conditions` names, which must equal `nom_voltage` and `nom_temperature`) and checks that the library holds every cell of the timing set and the receiver. A library that is missing, that holds another corner, whose conditions can't be read or that lacks a cell stops the bench with a message that names the file and the corner or the cell, for example `lib/wulex_typ.lib holds corner ss, 1.08 V, 125 C, but the paths bench runs typ (tt, 1.2 V, 25 C)`.

decks/link_path.sp runs the same path in ngspice with the input ramp linear from 0 to 100% in t_ramp, at a largest step of 1 ps. There is one ngspice run for each link, which both libraries are compared with. The window of each edge is 1 ns plus four times the longer delay from the kit's library, and the receiver's output must have settled to within 1% of its rail before the next edge. The deck also records when the driver's output crosses 50% after the rising input, which must come before the receiver's output.

| name | figure | bound |
|---|---|---|
| `path_worst_error_pct` | worst (OpenSTA - ngspice)/ngspice over the judged paths | at most 10 (goal 5) |
| `paths_timed` | paths timed, two per link | at least 42 |
| `sta_warnings` | warning lines in the OpenSTA logs | 0 |
| `electrical_violations` | max_capacitance and max_transition violations | 0 |
| `sdf_readback_warnings` | warning lines when the SDF is read back | 0 |
| `sdf_readback_difference_ps` | largest difference between a delay read back from SDF and the one written | recorded |
| `path_listed_error_pct_LINK` | worst error of a link that the pending list leaves out | recorded |

These are the figures of the kit's library. The bench prints each of them again for Wulex's library, with the prefix `own_` (`own_path_worst_error_pct`, `own_paths_timed`, `own_sta_warnings` and so on) and the same bounds. `signoff` records the worst error of each library against the goal of 5% as well.

Any error in an OpenSTA log fails the run. The bench prints its figures and then fails when it found a warning or a violation with either library. A link that misses is left out of the figure only where signoff/pending lists it with its measured error in percent, as `path:LINK/CORNER` for the kit's library (for example `path:nor3_1_1.25mm/slow`) and as `own_path:LINK/CORNER` for Wulex's. A listed link that passes again fails the bench with a message to remove its row. A row of one library leaves the link in the other library's figures.

You run one corner with

```
cargo run --release -- bench paths --corner slow --jobs 2
```

and all three corners, which writes doc/results/link_timing.md, with

```
cargo run --release -- bench paths --full --report doc/results/link_timing.md
```

## Paths of a mapped design

The design bench maps a combinational design to Wulex's library of the corner with Yosys (`synth -flatten`, then `abc -liberty`), and times its paths in OpenSTA with that library and in ngspice. Without `--design` it times the project's three designs: tests/cases/mapping_design.v (top mapping_design, the design of the mapping bench in doc/liberty.md), tests/cases/ripple_adder.v (top ripple_adder, a 4-bit ripple-carry adder) and tests/cases/pin_loaded_paths.v (top pin_loaded_paths). The last holds one short path for each input pin of each library cell in each level of its other inputs that lets the pin switch the output (23 in all): an input port drives sg13g2_inv_1, which drives only that pin, and the cell's output drives A of one sg13g2_inv_1 and an output port. Its load is therefore mostly input pins, so the library's pin capacitance sets the error of the stage that drives the pin. You give another design with `--design PATH` and its top module with `--top NAME`, which defaults to mapping_design, and another folder of libraries with `--libraries DIR`. Each library must hold the operating conditions of its corner, which the bench checks before its first run as the paths bench does. The input ramp and the load of every output are those of the timing set, except for the pin-loaded paths, which take an input transition of 0.05 ns (a linear ramp of 83.3 ps in ngspice) and 1 fF on every output, also when that design is given with `--design` and `--top`. The bench reads the netlist that Yosys writes as JSON, refuses a cell that is not in the library, a net with no driver or with two, and a net that nothing reads, and writes the netlist as a SPICE subcircuit of the kit's cells. That subcircuit is checked again for a net that reaches only one pin before ngspice reads it. A syntax error in the design is reported with its file and line, and a top module that the file lacks is reported with both names. A cell that the design instantiates by name and the library lacks stops Yosys in the `hierarchy` pass of `synth`, and the bench names the cell, its instance, the library and the Yosys log.

For each input and output pair, OpenSTA lists up to 20 paths through distinct pins, from the latest arrival down. The script asks for 200 path ends and keeps the latest arrival of each pin sequence, because `-unique_paths_to_endpoint` can keep the earlier edge of a sequence when the paths are unconstrained. A path is sensitised statically when, with its input low and then high, every net along it switches and every other input of each cell on it holds its level, so each cell sees one of the Boolean-difference states that its arcs in the library were characterised in. SAT queries decide this, with the splr solver. Each query holds two copies of the netlist that share every other input, one with the path's input low and one with it high, each cell tied to its inputs by its truth table. Each side input along the path must be equal in both copies and take one of its cell's Boolean-difference states. The query either gives levels of the other inputs, which the bench checks again by evaluating the netlist, or proves that none exist. There is no limit on the number of inputs. A side input that is held logically can still glitch where two switching signals reconverge in its fan-in cone, a static hazard. The first query of each path therefore also asks that no cell in the cones of the side inputs hold its output while two or more of its inputs switch, and only where no such levels exist does a second query drop that condition.

The bench times the latest path of each pair that some levels sensitise. Every later path that it skips on the way is a false path. Such a path is named in the report and is never timed, and a pair with no sensitisable path among its 20 is reported as such. In a ripple-carry adder the latest path from a[3] to cout runs through the xnor2_1 of a[3] and b[3], but a[3] also reaches the side pin of a later cell on that path, so no levels hold that pin. The paths of one input are then grouped into as few stimuli as possible: each stimulus takes in turn every later path of the input that one query can sensitise together with those already taken.

sta/design_paths.tcl holds the other inputs by `set_case_analysis` and times each path for both input edges, with `-through` at every stage pin so that the search keeps to the chosen path, an input transition of 0.6 t_ramp and the timing set's load on every output. OpenSTA's search then leaves out each conditional arc whose `when` is false, but its delay calculation still merges the slew of such an arc into the output pin. On the parity tree that doubles the slew at an xnor2_1 output (81 ps against 40 ps from the arc of the held state at typ), and the path delays read up to 14.6% high. The script therefore disables, with `set_disable_timing`, every arc that case analysis disables and times the paths again. Both delays are printed, and only the second is judged. For each path and edge the script also writes `report_checks -format json`, from which the bench takes each stage's arc delay as the arrival at the cell's output less the arrival at its input pin.

decks/design_path.sp plays every stimulus back in one ngspice session, with `alterparam` and `reset` between them and the same input ramp as the links. The window of each edge is 0.3 ns plus 2.5 times the longest OpenSTA delay of the stimulus, and each output must have settled to within 1% of its rail at the start, before the second edge and at the end. Every net along a path must cross mid-rail exactly once after each edge, or the run fails. The session also records how far each side input along a path swings from its held level. A side input that swings past mid-rail has glitched, so the edge's delay is not that of the path alone. Such an edge is named in the report and is not judged, and `glitched_path_edges` counts them. The session runs at a largest step of 8 ps and of 4 ps, and the step is halved again, down to 0.5 ps at most, until no path or stage delay moves by 1% or more between two sessions. The finer session is kept.

### Stage errors

The same session gives the 50% crossing of every net along a timed path, so each stage's delay, from the 50% crossing of its input net to that of its output net, is set against OpenSTA's arc delay of that stage on the path. A stage error is therefore the error of one cell's arc within the path, with the slew and load that the path gives it. It differs from the cell's error in the library's own comparisons in two ways. The stage's input is the previous cell's output edge, whose shape is not the ramp that the library was characterised with, so where one stage's 50% point falls between the stages moves with that shape, and neighbouring stages then read errors of opposite sign that cancel over the path. The load of the stage is the sum of the input capacitances of its fanout pins, and a Liberty pin carries one capacitance for each edge, measured in the pin's first Boolean-difference state with the cell's output loaded by a fanout of four and weighted between the charge up to mid-rail and the charge over the whole swing (Pin capacitance in doc/liberty.md). The charge that a fanout pin draws after mid-rail, much of it the Miller charge of its own output swing, slows the upper half of the edge that drives it, and the stages after it then see a slower edge than the ramp that the library gives. Where the fanout is an inv_8, whose Miller charge is large, those stages read fast. The stage errors are recorded with the goal of 5%, and the path errors are judged.

| name | figure | bound |
|---|---|---|
| `path_worst_error_pct` | worst (OpenSTA - ngspice)/ngspice over the judged paths of the designs and both input edges | at most 10 |
| `paths_judged` | path edges judged | at least 60 (the mapping design), and 218 (the three project designs) |
| `sta_warnings` | warning lines in the OpenSTA logs of the designs | 0 |
| `false_paths` | paths skipped as false, over the designs | recorded |
| `unsensitised_pairs` | pairs with no sensitisable path among those listed | printed |
| `stage_worst_error_pct` | worst single-stage error over every stage of every timed path | recorded against 5 |
| `stages_timed` | stages timed, both input edges | printed |
| `stages_not_positive` | stages whose output crosses mid-rail at or before their input, which the stage figure leaves out | printed |
| `glitched_path_edges` | path edges whose side input swung past mid-rail, which are not judged | printed |
| `side_swing_worst_pct` | largest swing of a side input from its held level over the judged edges, in percent of the supply | printed |
| `path_merged_worst_error_pct` | the same worst error timed with case analysis alone | recorded against 10 |
| `step_ps` | largest step of the kept ngspice sessions | recorded |
| `step_move_pct` | largest move of a delay from the session at twice that step | below 1 |

A path that misses is left out of the figure only where signoff/pending lists it as `design_path:PATH/CORNER` (for example `design_path:sel_0-flag/slow`) with its measured error in percent. Two designs of one run may not give a path the same name. Each corner also leaves every stage in build/design/CORNER/stages.csv. You run one corner with

```
cargo run --release -- bench design --corner slow --jobs 2
```

another design with

```
cargo run --release -- bench design --corner typ --design my_adder.v --top my_adder
```

and all three corners of the project's designs, which writes doc/results/design_paths.md, with

```
cargo run --release -- bench design --full --report doc/results/design_paths.md
```

The benchmark `cargo bench --bench sensitise` maps the 16-bit ripple-carry adder of tests/cases/ripple_adder.v (top ripple_adder16) to the typ library, lists its paths in OpenSTA and sensitises them, and prints the time of each step. It simulates nothing.

## Results

In the run named in doc/results/link_timing.md every path of the set is within 4.7% of ngspice at every corner with the kit's library (worst 3.74% at typ, 3.87% at slow and 4.63% at fast), and within 6.3% with Wulex's library (worst 4.90% at typ, 6.21% at slow and 2.03% at fast). OpenSTA reported no warning or violation with either library. The delays read back from SDF differ from those written by at most 1.3 fs, within the rounding of the SDF's six decimals in ns over the path's three arcs. OpenSTA's delay is shorter than ngspice's on 109 of the 126 paths with the kit's library and on 73 with Wulex's.

With Wulex's library every path except those of sg13g2_inv_8 is within 1.6%. The worst is sg13g2_inv_8 on 1 mm with a falling input, -4.90% at typ and -6.21% at slow, which misses the goal of 5% at slow. For the rising input of that link, OpenSTA's driver delay with Wulex's library is within 1% of the ngspice driver output (58.8 ps against 59.1 ps at typ, 80.6 ps against 80.2 ps at slow), so the shortfall lies in the wire and receiver after it (54.5 ps against 57.4 ps at typ, 86.9 ps against 94.3 ps at slow).

The test `rising_input_gives_the_falling_driver_output` in tests/link_paths.rs checks one point of the timing with Wulex's library: sg13g2_nand2_1 on 0.5 mm at typ. OpenSTA's delay of the driver arc alone must be within 0.5% of the bilinear value of the library's cell_fall table, read from lib/wulex_typ.lib, at the run's input slew and the wire's and receiver's capacitance, and within 3% of the ngspice driver output in the same path run. In the last test run OpenSTA read 241.58 ps, the table 241.59 ps and ngspice 237.44 ps. The library's cell_rise at the same point is 173.2 ps, so a swapped edge or a factor of 2 in the library or in the way OpenSTA reads it fails the test.

The wire delay that OpenSTA reports is the Elmore delay of the segmented RC from the driver's pin to the receiver's pin. For 1 mm the test `three_segment_spef_reads_cleanly_and_matches_elmore` reads 383 fs against 382.8 fs by hand. The driver's resistance does not enter that figure, because OpenSTA accounts for it in the driver's own delay through the effective capacitance.

In the run named in doc/results/design_paths.md every judged path of the three designs is within 8.4% of ngspice at every corner (worst 8.11% at typ, 8.33% at slow and 8.12% at fast), over 218 path edges at each corner, and OpenSTA printed no warning. The short pin-loaded paths are within 7.92%, 8.33% and 8.12%, the mapping design within 8.11%, 7.68% and 8.08%, and the adder within 5.33%, 5.78% and 4.58%. Two paths of the adder are false at every corner: the latest paths from a[3] and from b[3] to cout run through the xnor2_1 of bit 3, whose input also reaches a side pin later on the same path, so the bench times the next path of each pair. No side input swung past mid-rail (at most 5.1% of the supply), and the kept sessions ran at a largest step of 4 ps. Timed with case analysis alone, the same paths read up to 10.96%, 10.75% and 9.65% high.

Single stages read from -26.4% to +16.2% against ngspice while every path is within 8.4%, so the goal of 5% for a stage is missed at every corner, and the stage errors do not all cancel along a path. On the mapping design's parity paths the xnor2_1 that drives parity reads 2.6% to 7.1% slow, while the two stages that it drives read fast: the inv_8 of parity_driver by 13.7% to 22.2%, and flag_logic (a21oi_1) entered through A1 by up to 26.4%. Those paths read up to 8.11%, 7.68% and 8.08% fast at typ, slow and fast, the worst of the mapping design. On the pin-loaded paths the inv_1 that drives a pin reads slow and the cell after it fast: for inv_8's A at typ the inv_1 reads 13.7% slow and the inv_8 7.6% fast on the rising input, and the path 7.39% slow.

The test `path_delay_is_the_sum_of_its_cells` in tests/design_paths.rs checks one mapped path against separate single-cell runs: sel[0] through idle_detect (nor3_1) and idle_driver (buf_1) to idle at typ. The nor3_1 runs drive the input capacitance of buf_1's A and a21oi_1's B1, measured by their own runs, and the buf_1 runs take the nor3_1's output transition as their input slew and drive the 10 fF load. In the last test run the mapped path read 135.0 ps and 241.7 ps for the rising and falling input, and the sums of the cells 136.1 ps and 243.4 ps. Each sum must be within 10% of the path, and each must fail against the path of the other input edge.
