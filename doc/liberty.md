# Driver-cell Liberty

Wulex characterises the seven driver cells and sg13g2_buf_1 in ngspice and writes one NLDM Liberty library for each corner, which OpenSTA and Yosys read. The cells keep the kit's names, because the netlists are the kit's plain SPICE netlists with the corner's device models, the same netlists that `signoff` simulates when it judges the library. The buffer is in the library because Yosys's ABC mapping stops without a buffer gate.

You write the library of one corner, or of all three, with:

```
cargo run --release -- liberty --corner typ --out build/liberty
cargo run --release -- liberty --corner all --out lib
```

The first command writes build/liberty/wulex_typ.lib, and the second writes the committed lib/wulex_typ.lib, lib/wulex_slow.lib and lib/wulex_fast.lib. Each library begins with a comment that names its generator and the command that wrote it. Transistor-level runs are kept in build/runs/reuse and reused while the deck, the models and ngspice are unchanged, and `--fresh` simulates every run again.

Before the first simulation the command checks the inputs of every corner that it will write: the grid must cover the corner with an index and a k for each cell, the pending list's liberty rows must name cells and corners of the library, every cell must have its SIZE in the kit's LEF, and `--out` must take a new file (the command creates the folder and a probe file and removes the probe). A fault in any of them stops the command before anything runs. While it runs, the command prints a line as each arc session finishes, for example `liberty typ: 5/23 sessions, sg13g2_nand2_1 A B=1, reused 40 runs, ran 0`. A run that fails, or a measurement that is missing or garbled, stops the command and leaves the library of that corner as it was, because each library is written under a temporary name beside its target and renamed over it only once complete.

| corner | process | vdd | temp | library |
|---|---|---|---|---|
| typ | tt | 1.20 V | 25 C | wulex_typ |
| slow | ss | 1.08 V | 125 C | wulex_slow |
| fast | ff | 1.32 V | -40 C | wulex_fast |

## What the library holds

The library takes the kit's thresholds, delay at 50% and transition from 20% to 80%, so that every comparison with the kit's tables is like for like. The units are ns, pF, V, uA and nW, and internal energy is in pJ (pF times V squared).

| item | how it is measured |
|---|---|
| cell_rise, cell_fall | 50% of the input ramp to 50% of the output |
| rise_transition, fall_transition | 20% to 80% of the output |
| internal_power | energy drawn from VDD over the edge's window, less the leakage of the state that the edge ends in over the same window, less C_L VDD^2 when the output rises |
| rise_capacitance, fall_capacitance | for each edge, the charge drawn through the input up to its crossing of mid-rail plus the charge over the whole edge, divided by 1.5 VDD, with the output loaded by a fanout of 4 (see Pin capacitance) |
| leakage_power | power that VDD and the input sources deliver at `op`, for every input state, and their mean as cell_leakage_power |
| area | SIZE of the cell in the kit's LEF |
| max_transition of an input | the largest slew index |
| max_capacitance of the output | the largest load index |

Each input is driven by a straight ramp from 0 to 100% in t_slew/0.6, the waveform that `signoff` uses by default, so that its 20% to 80% time is the table's input_net_transition. The leakage counts the input sources because the gate leakage of a high input comes from the input's own source and not from VDD.

An arc exists for each input pin in every state of the other inputs in which the pin controls the output, found from the cell's function by the Boolean difference. The eight cells have 23 such pin and side-state combinations.

| pin and its states | timing groups |
|---|---|
| one state (inv_1, inv_8, buf_1, nand2_1, nor3_1, the A pins of a21oi_1) | one group with no `when` |
| several states of one sense (B1 of a21oi_1, A0 and A1 of mux2_1) | one group for each state with `when` and `sdf_cond`, and one with no `when` that holds the slowest state at every point |
| states of both senses (A and B of xnor2_1, S of mux2_1) | one group for each state with its own sense, `when` and `sdf_cond`, and a `non_unate` group with no `when` that holds the slowest of each edge |

The slowest group takes each table from whichever state is slower at each point, for delay and transition separately, because `signoff` judges a group by the slowest state that its `when` allows. Each timing group has an internal_power group with the same condition, and the group with no `when` holds the mean energy of the states.

## Index grid

The index grid is input_net_transition by total_output_net_capacitance and is committed in tests/cases/liberty_grid.toml, which `wulex study liberty-grid` writes. It started from the kit's 7 by 7 index of an X1 cell (0.0186 to 2.5074 ns, 0.001 to 0.3 pF). Each cell's load index is its X1 load index scaled by k of sg13g2_inv_1 over the cell's own k from the drivers fit of the corner, and never below the X1 index. sg13g2_inv_8 therefore reaches about 2.39 pF and can drive the 4 mm and 8 mm links of the timing set. Scaled without that floor, the weaker X1 cells would end below the kit's 0.3 pF, and nand2_1 on 3 mm, a21oi_1 on 2 mm and xnor2_1 on 2 mm would exceed their max_capacitance. The k values in the grid file come from the drivers runs that its comment names.

The grid file holds one `[[cell]]` entry for each cell and one `[[corner]]` entry for each corner, whose `k_ohm` table gives the k of every cell at that corner. A cell without k at a corner that the file holds is an error that names the cell, the corner and the file. sg13g2_buf_1 has no drivers fit, so its entry names sg13g2_inv_1 in `k_from` and it takes that cell's k at every corner. That keeps the X1 index for the buffer and sets the windows of its runs. The values are checked against these ranges, which refuse a file written in ps, fF or kohm.

| field | unit | accepted values |
|---|---|---|
| slew_ns | ns | 0.001 to 10, strictly increasing |
| load_x1_pf | pF | 0.0001 to 10, strictly increasing |
| k_ohm | ohm | 50 to 100000 |
| k_from | | a cell of the file with k_ohm of its own |

`signoff` checks each table at a grid point and between points to 5% or 2 ps. A delay bends sharply at small load and large slew, and on the kit's 7 by 7 grid the bilinear value at the centre of the 1 to 23.4 fF interval reads 12% to 15% low for several cells. The grid study therefore simulates, at typ, every pin and side state at the centre of every grid cell and at the midpoint of every edge, and compares the bilinear value of the four corners with the simulated centre, for the four timing tables and for the slowest-state tables. Where the error exceeds 2.5% and 1 ps, half the bound, it adds the midpoint of the axis whose edges bend most, or of both, and runs again. Once every centre is within half the bound, it runs every session again with half the largest step and half the truncation-error tolerance and requires every table entry to move less than 1% or 0.1 ps. In the run that doc/results/liberty_grid.md names, the grid settled after five rounds with 7 to 13 slew values and 10 or 11 load values per cell, most of them added below 23.4 fF and below 1.3 ns, and the largest move at the finer steps was 0.74%.

```
cargo run --release -- study liberty-grid --report doc/results/liberty_grid.md
```

## Runs

Each pin and side state at a corner is one ngspice session (decks/arc.sp) that loops over the grid with `alterparam` and one `reset` for each point, with both input edges in one transient. The window of each edge is twice the ramp plus ten times k (C_L + 5 fF) plus 100 ps, from the cell's k at the corner, and the largest step is 1/500 of the window. The kit's PSP devices give ngspice no truncation error, so the step would stay at its largest through a fast output edge (a 25 ps edge of mux2_1 read 20% slow inside a 9 ns window). The session therefore sets a charge tolerance of 1e-18 C and a truncation-error tolerance of 0.2, which lets the load capacitor shorten the step on each edge. The output must lie within 1% of its rail before each edge and at the end of each window, or the run fails with its folder. decks/leakage.sp runs `op` at every input state, and each input's capacitance comes from decks/input_cap.sp with four copies of the cell as its load, in the input's first side state. That session ramps the input over 50 ps and measures two charges of each edge: up to the input's crossing of mid-rail, and over the whole edge until the output has settled.

## Pin capacitance

A stage that drives a pin meets the pin's charge in two parts. The charge that the pin draws up to mid-rail delays the driving stage to its delay threshold. The charge that arrives after that, much of it the Miller charge of the cell's own output swing and the channel charge once the input is past threshold, only slows the tail of the driving stage's edge, and through that edge the stages that it drives. A Liberty pin has one capacitance for each edge, which OpenSTA uses for both the driving stage's delay and its transition, so no single figure is right for both. Wulex writes (Q_half + Q_swing)/(1.5 VDD) for each edge: the charge up to the input's crossing of mid-rail plus the charge over the whole edge, over half the swing plus the whole swing, which is a charge over the swing in which the half up to the delay threshold counts twice. It is 1.05 to 1.14 times below the charge over the whole swing at every pin and corner, and `signoff` compares it with that charge within a factor of 1.35. In the run that wrote lib/ (`wulex liberty --corner all --jobs 8 --out lib`, 2026-12-21), sg13g2_inv_8's A draws 18.0 fF up to mid-rail and 24.5 fF over the whole rising edge at typ, so its rise_capacitance is 22.4 fF.

The weighting is a compromise between two kinds of path, and the design bench judges both at every corner. On the short pin-loaded paths of tests/cases/pin_loaded_paths.v the stage that drives a pin reads slow when the capacitance holds the late charge. On the mapping design's parity paths an xnor2_1 drives inv_8's A and a21oi_1's A1, the late charge of inv_8 slows the upper half of that edge, and the stages after it read fast when the capacitance leaves that charge out. In the run named in doc/results/design_paths.md the pin-loaded paths are within 7.92%, 8.33% and 8.12% at typ, slow and fast, and the mapping design within 8.11%, 7.68% and 8.08%. Taken alone, the charge over the whole swing reads the pin-loaded paths up to 15.6% slow (at slow), and the mean of the two capacitances reads the parity paths up to 10.2% fast (at typ), so either change of the weighting fails the design bench's path row. Those two figures come from design bench runs of 2026-12-21 on libraries that differ from lib/ only in their pin capacitances.

## How it is checked

`signoff run` judges the three committed libraries on every landing. OpenSTA and Yosys must read each with no warning, the pins, area, conditions and senses must agree with the kit's views, and each cell's outputs must follow its function in ngspice. Each delay and slew table is simulated again at one grid point and one point between grid points, each within 5% or 2 ps. Pin capacitance, three leakage states and the energy of each pin are compared within a factor of 1.35. The median error of the delays and slews against the kit's tables of the corner must be at most 25%. .ci/run rebuilds the typ library with `wulex liberty --corner typ` before `signoff run`, and `signoff` compares the rebuild with lib/wulex_typ.lib within 1% or 0.5 ps.

Because `signoff` compares energy, leakage and capacitance only within a factor of 1.35, and compares the capacitance as the charge over the whole swing, Wulex checks each of them against a second measurement at one point at typ. The internal energy of nand2_1's A pin is compared with the integral of the supply's power over a longer window (tests/liberty_arcs.rs), and the leakage of nand2_1 at A = 1, B = 0 with the mean power of a 100 ns transient, each within 5%. For xnor2_1's A pin, the charge over the swing is compared with the same run into a fixed 20 fF load within 5%, and the charge up to mid-rail with the time that a 1 ps step through 10 kohm takes to bring the pin to mid-rail, R C ln 2, within 10%, because the two weigh the voltages below mid-rail differently (tests/cell_power.rs; 2.5% and 3.1% apart for the two edges in the last test run). The weighting of the two charges is checked by hand-worked values in a unit test.

A cell, arc or corner that misses a check of `signoff` is left out of the written library and stands in signoff/pending by the key that `signoff` gives, `wulex:liberty:CELL/CORNER/present` for a cell and `wulex:liberty:CORNER/present` for a corner, with its measured error. `wulex liberty` reads the pending list and leaves out exactly the listed parts. It reads these keys as `wulex pending` does, and both refuse a row that names no cell or corner of the library, with the list's name, the line and the key. The library of a corner that the list leaves out is removed from `--out` once every input has passed its checks, so that no earlier library stands beside the new ones, and the printed line says whether one was removed. doc/results/liberty.md gives, for each cell and corner, the timing groups written, the kit median and the grid study's worst centre, and names the runs. `wulex study liberty-report`, which writes it, first checks that each library holds the operating conditions of the corner in its file name.

## Mapping a design

Yosys maps a small design to each committed library with `abc -liberty`. The design, tests/cases/mapping_design.v, is a parity tree and a selector with no flip-flop, because the library holds none. From these eight cells ABC picks only inv_1, mux2_1 and xnor2_1, so the design instantiates inv_8, nand2_1, nor3_1, a21oi_1 and buf_1 by name, and every cell of the library appears in the mapped netlist. You run the mapping bench with:

```
cargo run --release -- bench mapping
```

It maps the design to lib/wulex_typ.lib, lib/wulex_slow.lib and lib/wulex_fast.lib in turn, works in build/mapping/CORNER/ and writes build/mapping/report.md. You choose another design, top module or folder of libraries with `--design`, `--top` and `--libraries`. For each library a fresh Yosys session reads the cells with their Liberty functions, flattens the RTL and the mapped netlist, and proves every pair of equally named nets equal. OpenSTA then reads the mapped netlist with the same library and lists the paths of every input and output pair, with an input transition of 0.06 ns and a load of 0.01 pF on every output. Every library cell must appear in the mapped netlist only for the project's own design. For any other design the bench prints the cells that it uses and passes on that count.

| figure | what it counts | bound |
|---|---|---|
| unmapped_cells_CORNER | instances whose cell is not in the library | 0 |
| equivalence_failures_CORNER | nets that Yosys does not prove equal to the RTL | 0 |
| sta_warnings_CORNER | OpenSTA warnings while it reads and times the mapped netlist | 0 |
| mapped_cell_kinds_CORNER | cells of the library in the mapped netlist | at least 8 |
| mapped_cells_CORNER | instances in the mapped netlist | recorded |
| design_paths_CORNER | input and output pairs joined by a path | recorded |

The bench simulates nothing, so `signoff` runs it once as a `no_corners` bench and judges the counts of all three libraries at typ. Before the first Yosys run the bench checks that each library holds the operating conditions of the corner in its file name (process label, voltage and temperature), and a library of another corner, or one whose conditions can't be read, stops it with the file and both corners named. A tool that fails, or a count past its bound, makes the bench exit non-zero once it has printed the counts of every library that it could read. Each failure names the Yosys command that stopped and its log. A cell that the design instantiates by name and the library lacks, such as buf_1 in the project's design, stops `synth` in its `hierarchy` pass, before ABC runs, and the bench names the cell and its instance. A design that needs a buffer only through ABC stops in `abc`, and Yosys 0.69 logs only "ABC failed with status B" for it, so the bench adds that the library holds no buffer cell.

The run `cargo run --release --locked -- bench mapping` on 2026-12-20 at 16:53 UTC gave the same netlist for all three libraries, with no unmapped cell, 22 nets proved equal out of 22, no OpenSTA warning and 30 input and output pairs with a path (12 inputs, 4 outputs).

| cell | instances | area (um²) |
|---|---|---|
| sg13g2_xnor2_1 | 7 | 101.606 |
| sg13g2_mux2_1 | 3 | 54.432 |
| sg13g2_inv_1 | 1 | 5.443 |
| sg13g2_inv_8 | 1 | 18.144 |
| sg13g2_nand2_1 | 1 | 7.258 |
| sg13g2_nor3_1 | 1 | 9.072 |
| sg13g2_a21oi_1 | 1 | 9.072 |
| sg13g2_buf_1 | 1 | 7.258 |
| total | 16 | 212.285 |

The design bench maps the same design to the library of each corner and times each of its 30 paths in OpenSTA with that library against ngspice (doc/link_timing.md, section Paths of a mapped design).

## What the library does not cover

The library holds combinational cells only, with no flip-flop or latch, so it has no setup, hold or clock arcs. It is characterised on the kit's plain netlists, without layout parasitics, as the kit's own tables are. The wire data of the kit is typical only, so the links that are timed with the library use the same wire at every corner. The library has no noise, CCS or receiver models, and its internal power is per event at the table's points only.
