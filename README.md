# Wulex

Wulex predicts how a long on-chip link on IHP SG13G2 top metal behaves before tape-out. A link is a driver, a resistively terminated line with inserted shunt conductance, and a receiver. Wulex evaluates the closed-form eye model of such a link (eye height, jitter and time opening) from the kit's own wire data, and checks the model against ngspice.

Wulex also fits logical effort for seven driver cells of the kit in ngspice and predicts ring-oscillator frequency and driver resistance from that fit at points that the fit never saw, at the typ, slow and fast corners. Each link is also written as SPEF and timed in OpenSTA with the kit's Liberty, against the same path in ngspice. Wulex characterises the seven driver cells and sg13g2_buf_1 in ngspice and writes NLDM Liberty of them for the three corners, which OpenSTA and Yosys read and `signoff` judges against fresh ngspice runs and the kit's tables. Yosys maps a small design to each of the three libraries and proves the mapped netlist equal to its RTL, and OpenSTA times its paths and those of a ripple-carry adder against ngspice. Every part that is not built yet stands in signoff/pending, which CI prints on every run.

## What you need

| tool | use |
|---|---|
| Rust, installed with rustup | builds the crate and runs the tests |
| ngspice 45, and `stdbuf` from coreutils | runs every simulation, with its output line-buffered so that a note on stderr never splits a printed value |
| the IHP SG13G2 kit below `$PDK_ROOT` | technology LEF for the line constants, the cell netlists, device models and Liberty |
| OpenSTA (`sta`) | reads the kit's Liberty delays for the drivers bench, times the links of the paths bench and the mapped design of the mapping bench, and reads the written libraries in the tests |
| Yosys | maps a design to the written libraries and proves it equal to its RTL in the mapping bench, and reads the libraries in `signoff`'s checks |
| `signoff`, installed on the machine | the project's sign-off command, which runs the benches and judges their figures |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

## Getting started

You evaluate the eye of the embedded default link (6 mm of 2 um TopMetal2) with:

```
cargo run --release -- eye
```

You run the tests with:

```
cargo test --release --locked
```

Both need `$PDK_ROOT`, and the tests also need ngspice on the path.

Each command and subcommand lists its options and their defaults with `--help`, for example `cargo run --release -- bench eye --help`.

The ladder bench checks the V_max formula against ngspice at every DC point of the eye sweep grid. Run it from the repository root.

```
cargo run --release -- bench ladder --jobs 2
```

The eye bench simulates a fixed sample of the eye sweep with a PRBS7 pattern and compares the measured eye height and time opening with both forms of the model, the published one and the one with lumped shunts in the rise voltage. It lists every configuration and form whose error exceeds 20% in build/eye/misses.csv, and it checks its own ngspice reference against the converged reference in tests/cases/eye_reference.csv.

```
cargo run --release -- bench eye --jobs 2
```

With `--holdout tests/cases/eye_holdout.toml` it also runs the links of that file, which lie off the sweep's grid, at converged settings and ends its report with them. This is the run that writes doc/results/eye_sweep.md, and CI runs the bench without it.

```
cargo run --release -- bench eye --holdout tests/cases/eye_holdout.toml --jobs 2 --report doc/results/eye_sweep.md
```

The drivers bench fits logical effort for the driver cells at one corner (`--corner typ`, `slow` or `fast`, or the corner that `signoff` sets), then simulates rings and launched steps and reads the kit's delays through OpenSTA. It also reads each cell's conducting networks from the kit's netlist, sweeps them at DC, and judges the stacked-cell resistance model of doc/drivers.md beside the plain one. Its CI sample is smaller at slow and fast. With `--full` it runs every point at the corner given, or at all three, which is the study that writes doc/results/drivers.md.

```
cargo run --release -- bench drivers --corner typ --jobs 2
cargo run --release -- bench drivers --full --report doc/results/drivers.md
```

The paths bench writes each link of tests/cases/timing_set.toml as Verilog and SPEF, times it in OpenSTA at one corner with the kit's Liberty and again with Wulex's library of the corner (lib/wulex_CORNER.lib, or another folder given with `--libraries`), writes and reads back its SDF, and plays the same path back in ngspice once for both. With `--full` it runs all three corners and writes doc/results/link_timing.md.

```
cargo run --release -- bench paths --corner typ --jobs 2
cargo run --release -- bench paths --full --report doc/results/link_timing.md
```

The drivers and paths benches keep each successful run of the kit's cells in build/runs/reuse/KEY/, with its ngspice log and the waveform that a measurement reads (ring.txt of a ring), and a later run with the same key copies those files into its own folder instead of simulating. The key is the SHA-256 of the rendered deck with each included file replaced by the hash of its contents, of the kit's .spiceinit and the OSDI models that it loads, and of the output of `ngspice --version`. A header or model that changes by one character, or another ngspice, therefore runs again, while the same header at another path is reused. Each bench prints how many runs it reused and how many it ran. Each kept run has a manifest.txt that gives its key, the SHA-256 of its deck (with its included files hashed as for the key) and the length and SHA-256 of each kept file. A kept run with a missing or truncated file, or whose manifest gives another key or deck, is discarded and run again, and the bench prints a line that names its key and the cause. A store written before the manifest gave the key and deck is therefore run again once. You ignore the kept runs with `--fresh`, which every bench and study takes, and the runs that it makes are kept in their place. When a reused run fails, for example because it lacks a value that the bench now requires, the error names its folder in build/runs/reuse, and `--fresh` runs it again. A store that can't be written (a folder without write access, or a file in its place) stops the command before its first simulation, with an error that names the folder and the cause, and you make the folder writable or give another `--build`.

SIGTERM, SIGINT (Ctrl-C) or SIGHUP to a wulex command kills each ngspice, OpenSTA and Yosys session that it has started and waits for it to exit, so no session goes on writing into build/ after wulex has exited. wulex then prints one line that names the signal and the number of sessions ended with their programs, and it exits with status 128 plus the signal number (143 for SIGTERM, 130 for SIGINT). The runs ended that way are not kept.

Three eye studies are not part of CI. Each is started with the commands below and writes its report with `--report`. The convergence study refines each configuration's ngspice run until it settles and rewrites tests/cases/eye_reference.csv. The distributed-shunt study spreads G' over every segment of the grid's links, and the optimum study simulates the optima of `wulex optimum` with their neighbours.

```
cargo run --release -- study convergence --report doc/results/eye_convergence.md
cargo run --release -- study distributed --report doc/results/distributed_shunt.md
cargo run --release -- study optimum --report doc/results/optimum.md
```

`wulex liberty` characterises the library cells at one corner or at all three and writes wulex_CORNER.lib into the folder that `--out` names. The libraries in lib/ are written by the second command below, and CI runs the first, because `signoff` compares the rebuilt typ library with the committed one. The grid study decides the index grid in tests/cases/liberty_grid.toml, and the report command gathers the timing groups, the grid study's worst centre and the kit medians of a `signoff` run over the committed libraries. doc/liberty.md describes the library.

```
cargo run --release -- liberty --corner typ --out build/liberty
cargo run --release -- liberty --corner all --out lib
cargo run --release -- study liberty-grid --report doc/results/liberty_grid.md
cargo run --release -- study liberty-report --report doc/results/liberty.md
```

The mapping bench maps tests/cases/mapping_design.v, or the design and top module that `--design` and `--top` give, to each committed library with Yosys, proves the mapped netlist equal to the RTL, and reads it in OpenSTA with the same library. It prints, for each library, the instances of cells outside the library, the nets not proved equal, the OpenSTA warnings and the library cells used, and exits non-zero when a tool fails or a count misses. Only the project's own design must use every library cell, because it instantiates the cells that ABC never picks by name.

```
cargo run --release -- bench mapping
```

The design bench maps the same design, a 4-bit ripple-carry adder (tests/cases/ripple_adder.v) and short pin-loaded paths (tests/cases/pin_loaded_paths.v: each input pin of each cell driven by sg13g2_inv_1 and loaded by one inv_1 and 1 fF), or one design of yours given with `--design` and `--top`, to Wulex's library of one corner, or of all three with `--full`. For each input and output pair it times the latest path that some levels of the other inputs sensitise, found by a SAT query, in OpenSTA with that library and in ngspice with the kit's transistor netlists, and it names the later paths that it skips as false. It also sets each stage of a timed path against OpenSTA's arc delay (doc/link_timing.md).

```
cargo run --release -- bench design --full --report doc/results/design_paths.md
```

The paths, design and mapping benches and the Liberty report read each library's operating conditions before their first run, and stop when a file holds a corner other than the one in its name, or when its conditions can't be read. The paths bench also stops when the library lacks a cell of the timing set.

`wulex optimum` searches the eye area over a grid of G' and R_t for one link and can draw it as an SVG contour map with `--svg FILE`.

The full sign-off runs every bench that is built, the planted faults and the spec rows.

```
signoff run signoff/wulex.toml
```

`wulex pending` prints the open items of signoff/pending and fails when one of them is an unmet accuracy figure, which is never an open item.

## Layout

| path | holds |
|---|---|
| src/ | the crate and the `wulex` program |
| decks/ | SPICE deck templates |
| lib/ | the committed Liberty of the library cells at typ, slow and fast, written by `wulex liberty` |
| sta/ | Tcl scripts for OpenSTA |
| yosys/ | Yosys scripts of the mapping and design benches |
| benches/ | the benchmark of path listing and sensitisation on a 16-bit adder (`cargo bench --bench sensitise`) |
| signoff/ | the sign-off configuration `wulex.toml`, the locked limits `wulex.limits.toml` that it includes, and the list of open items `pending` |
| tests/cases/ | test inputs that the project writes, such as the eye sweep |
| tests/fixtures/ | test files taken from elsewhere |
| tests/faults/ | planted-fault patches, each opening with a line that says it is a deliberate test bug |
| doc/ | the user guide, the design review and short reports of runs in doc/results/ |

## Documents

The eye model, the options and printed figures of `wulex eye`, the DC check and the eye check are described in doc/eye_model.md. The drivers bench and its models are described in doc/drivers.md, the timing of links in doc/link_timing.md, and the driver-cell Liberty and the mapping of a design to it in doc/liberty.md. The short reports of the last runs are in doc/results/. The findings of the design review and the test or run that covers each are in doc/design_review.rst.
