# Eye model

Wulex predicts the eye of a long top-metal link with the closed-form model of "Analytical Eye-diagram Model for On-chip Distortionless Transmission Lines and Its Application to Design Space Exploration" (Sections II.A to II.C). A link is a driver, a uniform RLGC line of length l and a termination R_t to ground at the far end. The driver is an ideal source of swing V_s behind a series resistance equal to the line's Z0 = sqrt(L'/C'), as in Fig. 1 of the paper. The circuit is linear, so every voltage is computed for V_s = 1 and then scaled by the swing that you give.

## Line constants

R' and C' come from the kit's technology LEF for the layer and width that you choose. L' is a stated input and is never derived. G' is the shunt conductance that you insert.

| quantity | unit | source |
|---|---|---|
| R' | ohm/m | `RESISTANCE RPERSQ` of the layer divided by the width |
| C' | F/m | `CAPACITANCE CPERSQDIST` times the width plus twice `EDGECAPACITANCE` |
| L' | H/m | `--inductance`, stated by you |
| G' | S/m | `--conductance`, stated by you |

C' describes an isolated line over substrate. Coupling to neighbouring wires is not modelled, so a link routed next to other signals will see more capacitance than Wulex assumes. The kit's wire data is typical only, and the same line constants are used at every corner.

| cross-section | R' (ohm/mm) | C' (fF/mm) | Z0 at L' = 0.5 nH/mm (ohm) |
|---|---|---|---|
| TopMetal2, 2 um | 7.25 | 90.06 | 74.5 |
| TopMetal1, 1.64 um | 12.80 | 110.85 | 67.2 |

## Inserted conductance

The conductance is inserted as three lumped shunts of G'l/3 at l/4, l/2 and 3l/4, as in Figs. 3 and 6 of the paper. This is the circuit that the V_max formula describes exactly, and it is the shunt count that the model assumes. If your layout spreads the conductance along the line, V_max moves, and the paper's statement that it hardly changes does not hold at high G'. For 4 S/m over 20 mm of 1.64 um TopMetal1 into 400 ohm, the three-shunt ladder gives V_max = 15.2 mV per volt, while the same conductance split into 160 equal shunts gives 8.7 mV per volt. The three-shunt figure is therefore about 75% high for that link. With G' = 0 the shunt count has no effect. The section "Distributed shunts" below gives where the eye moves.

## Model steps

| step | expression | paper |
|---|---|---|
| time of flight | t_tof = l sqrt(L'C') | II.A |
| attenuation | alpha = Re sqrt((R' + jwL')(G' + jwC')) at f_a | eq. 3 |
| attenuation parameter | n = exp(-alpha l) | eq. 2 |
| rise voltage | V_r = (n/2) 2Z_n/(Z_n + 1) with Z_n = R_t/Z0 | eq. 5 |
| settled voltage | V_max, the DC level of the three-shunt ladder | eq. 6 to 8, Fig. 3 |
| voltage at T | V_T = V_r + (V_max - V_r)(T - t_r)/(2 t_tof), held at V_max | eq. 9 |
| eye height | max(2V_T - V_max, 0) when T - t_r < 2 t_tof, otherwise V_max | eq. 1 |
| jitter | one of three regions, see below | eq. 10 |
| time opening | max(T - jitter, 0) | II.C, Fig. 10 |
| eye area | eye height times the time opening normalised by T | III |

The attenuation is taken from the full RLGC expression. By default f_a is 0.34/t_r, the significant frequency of an input edge named in "Interconnect RL Extraction at a Single Representative Frequency" (Conventional methods), where t_r is the 0 to 100% edge. With `--at nyquist` the attenuation is taken at half the bit rate, and with `--at limit` it is the high-frequency limit R'/(2 Z0) + G' Z0/2. The paper's G-free form (eq. 4) is kept only for comparison. The unit tests hold the two forms to 1e-9 relative at G' = 0, and at the distortionless condition R'C' = G'L' the full form must equal sqrt(R'G') at each frequency tried while the G-free form must not.

V_max is the DC solution of the ladder of Fig. 3. The source drives the line through Z0, the line is four series resistances of R'l/4 with a shunt conductance of G'l/3 at each of the three joints, and the far end is loaded by R_t. Wulex solves the ladder in conductance form from the load towards the source, so G' = 0 needs no special case and gives R_t/(Z0 + R'l + R_t).

The PWL waveform of Fig. 2 reaches V_max at 2 t_tof and stays there. V_T is therefore held at V_max once T - t_r reaches 2 t_tof, and it is never above V_max. The cap matters for a link whose V_r comes out above V_max.

The jitter region is decided by the conditions printed below eq. 10.

| region | condition | jitter |
|---|---|---|
| 1 | V_r >= V_max/2 | (V_max - V_T)/V_r t_r |
| 2 | V_r < V_max/2 and V_max - V_T + V_r >= V_max/2 | (V_max - 2V_r)/(V_max - V_r) t_tof + (V_max - 2V_T + 2V_r)/(2V_r) t_r |
| 3 | otherwise | (V_max - V_T)/(V_max - V_r) 2 t_tof |

A tie goes to the lower-numbered region. When T - t_r is at least 2 t_tof, V_T equals V_max and the jitter is zero in every region.

## Reading eq. 6 to 8

The printed eq. 6 to 8 divide by "Gl/3" where the shunt resistance 3/(G'l) belongs. They also print "R_l" where eq. 7 means Rl and eq. 8 means R_t. Taken literally, the printed terms add quantities of different units. Read with these three substitutions, the printed form equals the ladder that Wulex solves. At the unit tests' worked point (Z0 = 50 ohm, R'l = 40 ohm, G'l = 0.03 S, R_t = 100 ohm) both give V_max = 100/468.76 per volt.

## Rise voltage with lumped shunts

The attenuation of eq. 3 spreads G' along the line, so the first wavefront loses exp(-G' Z0 l/2) to the shunts. The circuit that the model describes, and that V_max follows, has three lumped shunts of G_s = G'l/3 instead. A wavefront that meets one lumped shunt passes 2/(2 + G_s Z0) of its amplitude, which is much more than the spread form passes on a long line with high G'. The published V_r then reads low, and so does the eye in the branch T - t_r < 2 t_tof of eq. 1.

`wulex eye --shunts lumped` takes n as the attenuation with G' = 0 (the full RLGC expression at the same frequency) times the transmission of the three shunts.

n = exp(-alpha(G' = 0) l) (2/(2 + G'l Z0/3))^3

Every other step is unchanged, and V_max still comes from the three-shunt ladder. The published form stays the default. With G' = 0 the two forms are identical, and a shunt with G_s Z0 = 2 passes one half of the wavefront.

The worked link is 20 mm of 1.64 um TopMetal1 with G' = 3 S/m and R_t = 200 ohm at 10 Gb/s (t_r = 20 ps, Z0 = 67.2 ohm). Each lumped shunt of 0.02 S has G_s Z0 = 1.344 and passes 0.598 of the wavefront.

| figure | published | lumped |
|---|---|---|
| alpha (Np/m) | 196.07 | 94.66 (G' = 0) |
| n | 0.0198 | 0.1506 x 0.214 = 0.0322 |
| V_r (V) | 0.0148 | 0.0241 |
| V_max (V) | 0.0210 | 0.0210 |
| V_T (V) | 0.0165 | 0.0210 |
| eye height (V) | 0.0120 | 0.0210 |
| jitter (ps) | 6.06 | 0 |

ngspice reads the far end of this link at 0.0233 V per volt of swing at t_tof + t_r after a single 20 ps edge, once the segments and the maximum step have been doubled together until the level moved by under 1% (152 segments per section at T/800, in the test `lumped_rise_voltage_against_the_first_level` of tests/lumped_rise.rs). The lumped V_r is 3.8% above it and the published V_r is 36% below it. The test holds the lumped form within 15% and fails when the published form comes within 15%, and the planted fault `lumped_shunts_spread`, which puts the spread loss back into the lumped form, must fail it.

Over the eye bench's CI sample, in the run named in doc/results/eye_sweep.md, the lumped form's median errors were 0.64% in height and 0.29% in opening, against 4.50% and 1.33% for the published form, and it missed 20% at 13 configurations against 23. Within the branch T - t_r < 2 t_tof its median height error was 5.1% against 10.6%. In Regions 2 and 3 the two forms agree, because the region set holds links with G' of at most 0.5 S/m.

## Running wulex eye

You evaluate one link with `wulex eye`. Without options it evaluates the default link below, reading the kit's technology LEF from `$PDK_ROOT`.

```
cargo run --release -- eye --layer TopMetal1 --width 1.64 --length 20 --conductance 0.5 --termination 200 --rate 2.5
```

| option | meaning | unit | default |
|---|---|---|---|
| `--layer` | top-metal layer of the technology LEF, TopMetal1 or TopMetal2 | | TopMetal2 |
| `--width` | line width | um | 2 |
| `--length` | line length l | mm | 6 |
| `--inductance` | L' | nH/mm | 0.5 |
| `--conductance` | inserted shunt conductance G' | S/m | 1 |
| `--termination` | termination R_t | ohm | 100 |
| `--rate` | bit rate 1/T | Gb/s | 10 |
| `--rise` | input edge t_r (0 to 100%) as a share of T | T | 0.2 |
| `--swing` | source swing V_s | V | 1 |
| `--at` | attenuation frequency: `edge` (0.34/t_r), `nyquist` or `limit` | | edge |
| `--shunts` | rise-voltage form: `published` (G' spread along the line) or `lumped` (three lumped shunts) | | published |
| `--lef` | technology LEF to read instead of the kit's | | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef` |
| `--kit` | process kit | | ihp-sg13g2 |

Each option may be given once. An unknown option, a value that is not a number, a layer other than the two top metals or a value outside its range below stops the program with a message and exit status 2. The message names the option, the range and its unit (for example `--rate 1e10 is outside 0.1 to 100 Gb/s` when the rate is typed in bit/s).

Each range is checked in the unit that you type. It spans the test chip's links with room, and a value typed in a unit a thousand times larger or smaller than the stated one falls outside it. `wulex optimum` checks both ends of its G' and R_t grids against the same ranges.

| input | options | unit | range | reason |
|---|---|---|---|---|
| bit rate | `--rate` | Gb/s | 0.1 to 100 | It reaches a tenth of the eye sweep's slowest 1 Gb/s and five times its fastest 20 Gb/s, so a rate in Mb/s or bit/s lies above it and one in Tb/s below. |
| length | `--length` | mm | 0.1 to 100 | It reaches a thirtieth of the sweep's shortest 3 mm and over three times its longest 30 mm, so every length of the sweep typed in um lies above it and typed in m below. |
| width | `--width` | um | the layer's WIDTH to its MAXWIDTH, or to 30 | The minimum is the layer's WIDTH in the technology LEF (1.64 um for TopMetal1 and 2 um for TopMetal2), and 30 um, the MAXWIDTH that the kit's LEF states for Metal1 and Metal2, applies because it states none for the top metals, so a width in nm lies above the range and one in mm below. |
| edge share | `--rise` | T | 0.05 to 0.5 | It spans a quarter to 2.5 times the sweep's t_r = 0.2 T, so a share typed in per cent (20 for 0.2) lies above it. |
| L' | `--inductance` | nH/mm | 0.05 to 5 | The eye sweep and its hold-out links state 0.3 to 0.8 nH/mm, and the range allows about six times either way, so a value in nH/m lies above it and one in H/m below. |
| G' | `--conductance`, `--conductances` | S/m | 0 to 20 | It reaches five times the sweep's largest 4 S/m, so the sweep's values typed in mS/m lie above it, but because zero is allowed a G' typed in S/mm cannot be told from a small one. |
| R_t | `--termination`, `--terminations` | ohm | 5 to 4000 | It reaches ten times beyond either end of the sweep's 50 to 400 ohm, so a termination in kohm lies below it and one in mohm above. |
| swing | `--swing` | V | 0.1 to 5 | It spans a twelfth of the kit's 1.2 V core supply to above its 3.3 V I/O supply (3.6 V at the fast corner), so a swing in mV lies above it. |

The program prints one `name = value` line per figure. It first repeats the link (`layer`, `width_um`, `length_mm`, `r_ohm_per_mm`, `c_ff_per_mm`, `l_nh_per_mm`, `g_s_per_m`, `termination_ohm`, `bit_time_ps`, `rise_time_ps`, `swing_v`) and then gives the model's figures. Voltages are scaled to the swing.

| name | figure | unit |
|---|---|---|
| `z0_ohm` | Z0 = sqrt(L'/C') | ohm |
| `time_of_flight_ps` | t_tof | ps |
| `shunt_form` | `published` or `lumped` | |
| `attenuation_frequency_ghz` | f_a, or `limit` | GHz |
| `alpha_np_per_m` | attenuation constant alpha | Np/m |
| `n` | attenuation parameter exp(-alpha l) | |
| `v_r_v` | rise voltage V_r | V |
| `v_max_v` | settled voltage V_max | V |
| `v_t_v` | voltage at T, V_T | V |
| `isi_branch` | `true` when T - t_r < 2 t_tof | |
| `eye_height_v` | eye height of eq. 1 | V |
| `jitter_region` | region of eq. 10 (1, 2 or 3) | |
| `jitter_ps` | jitter of eq. 10 | ps |
| `time_opening_ps` | time opening | ps |
| `time_opening_ui` | time opening normalised by T (1 - jitter/T) | UI |
| `eye_area_v` | eye height times `time_opening_ui` | V |
| `closed` | `true` when the closure rule calls the eye closed | |

## Closed eyes

An eye whose height is below 1% of its own V_max, or whose time opening is below 1% of T, counts as closed. The same rule applies to the model and to ngspice. A link that is closed in both agrees, and a link that is closed in only one of them counts as an infinite error. The rule follows the link's own V_max because a heavily loaded link can have a settled level below 1% of the swing and still show an open eye.

## DC check in ngspice

The ladder bench checks V_max against ngspice. You run it from the repository root with `wulex bench ladder`.

```
cargo run --release -- bench ladder --jobs 2
```

The bench builds the circuit of Fig. 3 with each quarter of the line as a ladder of series R-L segments with shunt C. The three shunts are voltage-controlled current sources of G'l/3, which accept zero, where a resistor of 3/(G'l) would be infinite. One ngspice session per cross-section runs an `op` for every DC point of the main grid of the eye sweep case file, which is every combination of cross-section, G', R_t and length (the bit rate has no effect on DC). Each point sets G', R_t and length with `alterparam` followed by one `reset`, and a run that prints an ngspice error line fails whatever its exit status.

| option | meaning | default |
|---|---|---|
| `--cases` | eye sweep case file | tests/cases/eye_sweep.toml |
| `--jobs` | ngspice processes at once | the core count |
| `--lef`, `--kit` | as for `wulex eye` | |
| `--build` | folder of run folders and results | build |
| `--report` | second place for the run's short report | |

The worst deviation of any DC point from the V_max formula must be at most 1%, which is the specification's limit. The bench prints it as `vmax_dc_error_pct`, and `signoff` judges it in the spec row `vmax_dc`. The bench also prints `dc_points`, which must be 300 for the whole grid, and `zero_conductance_error_pct`, the worst G' = 0 point against R_t/(Z0 + R'l + R_t), which `signoff` records beside it. Each run writes its short report to build/ladder/report.md and every point to build/ladder/dc_points.csv, and `--report PATH` writes the report to a second place as well. doc/results/ladder_dc.md is the report of the run named in its first lines. The check confirms the implementation of eq. 6 to 8 on the three-shunt circuit. It does not show that three shunts describe a line with its conductance spread along it. The planted fault `vmax_without_g` drops G' from the V_max formula and must fail this row.

## Eye check in ngspice

The eye bench plays the model back in ngspice on a fixed sample of the sweep. You run it from the repository root with `wulex bench eye`, which takes the same options as the ladder bench.

```
cargo run --release -- bench eye --jobs 2
```

The circuit is the one of the DC check, driven by a bit pattern through Z0. Each configuration gets twice the segments that make one segment's delay at most t_r/10, and configurations of one cross-section, L', edge share, segment count and maximum step share a deck. The sessions are cut by the job count, so that each holds at most a quarter of one job's share of the estimated cost (segments times time steps), and the pool hands them out costliest first. In each session, a configuration sets G', R_t, length and the bit time with `alterparam` followed by one `reset`, runs `op` for the ladder's own V_max and the source's DC current, and runs a transient with an output step of T/50 and a maximum time step of T/200. Without a maximum step ngspice steps at the output step, which moved one opening by 11% between T/50 and T/200. The far-end voltage goes to the configuration's own file with `wrdata`, and the deck saves no other node. The element values, the shunt and the time of the first edge of the source are read back after every `reset` and must equal the configuration's own.

The pattern is 32 warm-up zeros, one period of PRBS7 (x^7 + x^6 + 1, seed 0x7F), then 0^40 1 0^40 and 1^40 0 1^40. Each edge is linear over t_r = 0.2 T, from 0 to 100%. PRBS7 alone has runs of at most seven bits, which leave a long lossy line unsettled, so its simulated eye would read too open against eq. 1. The isolated bits after 40-bit runs give the eye that eq. 1 describes. Every bit after the warm-up is measured.

| figure | measurement |
|---|---|
| eye height | For each sampling delay D from 0 to 2 t_tof + 4T in steps of T/200, bit k is sampled at kT + D, and the lowest sample of a 1 minus the highest sample of a 0 is taken. The eye height is the largest of these, or 0 when none is positive. |
| jitter | Every crossing of half the ngspice V_max is located by linear interpolation and reduced modulo T. The jitter is T minus the widest gap between crossing phases on the circle. |
| time opening | T minus the jitter |

The error of a figure is |model - ngspice| / ngspice, with the closure rule above applied to both sides. The sample is two (G', R_t) pairs for each of the 40 combinations of cross-section, length and bit rate, taken by a rotation through the G' and R_t lists, plus the region set. Both forms of the rise voltage are compared with the same ngspice runs, and both are grouped by the published form's branch and regions. The bench prints these figures, and `signoff` judges the first three and `reference_error_max_pct`.

| name | figure | bound |
|---|---|---|
| `height_median_error_pct` | median eye-height error over the sample (%) | at most 20 |
| `opening_median_error_pct` | median time-opening error over the sample (%) | at most 20 |
| `configurations` | configurations simulated and measured | at least 120 |
| `branch_*`, `region1_*` to `region3_*` | count and median errors within T - t_r < 2 t_tof and within each jitter region, by the model's rules | recorded, target 20% |
| `jitter_median_error_ps` | median of \|model jitter - ngspice jitter\| (ps) | recorded |
| `lumped_*` | the same figures for the lumped form | recorded, target 20% (2 ps for the jitter) |
| `reference_error_max_pct` | worst height or opening error of the CI reference against the converged reference, over the configurations that signoff/pending does not name | at most 2 |
| `reference_configurations` | configurations judged, which excludes those named in signoff/pending | |

The branch and region figures are recorded because half of the grid settles within a bit, where the model gives the whole V_max (see Limits of the model for where that reads high), and because the time opening hides a jitter error of several times when the jitter is small. Every configuration goes to build/eye/configurations.csv. Each configuration and model form whose height or opening error exceeds 20% is a miss and goes to build/eye/misses.csv and to the report build/eye/report.md, by cross-section, G', R_t, length, bit rate and form. doc/results/eye_sweep.md is the report of the run named in its first lines.

## Reference convergence

The CI reference (twice the segments for t_r/10 and a maximum step of T/200) is checked against a converged reference on every run of the eye bench. `wulex study convergence` simulates each configuration of the CI sample, and every G' and R_t on each cross-section's longest, fastest link, first at the coarsest setting (the segments for t_r/10 and T/100) and then with the segments doubled and the maximum step halved together. A configuration stops at the first setting past the CI setting whose height and time opening moved by under 1% from the setting before, and that run is kept, so the CI reference is always judged against a finer run. A configuration that has not settled after four doublings has no converged reference. The study reports it, and it stands in signoff/pending by name.

```
cargo run --release -- study convergence --jobs 7 --report doc/results/eye_convergence.md
```

The study writes the kept run of each CI configuration to tests/cases/eye_reference.csv with its setting, and the eye bench compares its own run of each configuration with it. The CI reference must be within 2% of the converged one in height and opening at each configuration, a tenth of the 20% gate, so that a reference error cannot decide a miss. A configuration past 2% stands in signoff/pending by name (`eye_reference:` and the configuration's key) with its error, and the bench leaves out only the configurations named there. Any other configuration past 2% fails the spec row `reference_error_max`. doc/results/eye_convergence.md gives the series of every study link and of each CI configuration that needed more than two doublings, and the cost of each setting, for the run named in it.

In that run, 119 of the 120 CI configurations settled, 101 of them at 4x segments and T/400. The CI reference was past 2% at 9 of them, all on 1.64 um TopMetal1 at G' = 0 and R_t = 400 ohm over 15 to 22.5 mm, with height errors of 2.0% to 3.4%. The tenth, 20 mm of TopMetal1 at G' = 0.5 S/m, R_t = 400 ohm and 20 Gb/s, had not settled after four doublings. These ten stand in signoff/pending. Five of the 60 study links did not settle, that configuration among them, all at G' of at most 0.5 S/m on 20 mm at 20 Gb/s. Note that on such links the height grows with every doubling and each move is only about half the one before, so a kept run can still lie about as far from the limit as its last move. The lumped ladder spreads the wavefront over a time that shrinks slowly with the segment count, and a 10 ps edge on a line with a 134 ps flight time is sensitive to it.

## Hold-out links

The eye sweep varies G', R_t, length and rate on two cross-sections at one L'. The hold-out case file, tests/cases/eye_holdout.toml, holds links off that grid, each with its own layer, width and L' (`inductance_nh_per_mm`) beside G', R_t, length, rate and edge share. R' and C' come from the kit's LEF as for every other link, and the sweep file's single L' still applies to every configuration of the sweep. A link that states its own L' carries it in its key after the width (`TopMetal2_5um_l0.3nh_g4_rt50_20mm_20gbps`), so it never shares a key with a grid configuration.

| cross-section | L' (nH/mm) | G' (S/m) | R_t (ohm) | length (mm) | rate (Gb/s) | t_r |
|---|---|---|---|---|---|---|
| TopMetal2, 5 um | 0.3 | 4 | 50 | 20 | 20 | 0.2 T |
| TopMetal1, 3 um | 0.3 | 0 | 400 | 20 | 10 | 0.2 T |
| TopMetal2, 10 um | 0.8 | 4 | 400 | 15 | 10 | 0.2 T |

You run them with the eye bench, which then ends its report with a section of their own:

```
cargo run --release -- bench eye --holdout tests/cases/eye_holdout.toml --jobs 2 --report doc/results/eye_sweep.md
```

Each link is refined by the rule of the convergence study, from the coarsest setting with the segments doubled and the maximum step halved together, and the first run past the CI setting whose height and opening moved by under 1% is kept. The case file sets the doubling limit (`doublings`), five for these links, one more than the convergence study tries. A link that has not settled by then is reported at its finest run with its moves. Both forms are compared with the kept run. The links are not part of the CI sample, so they enter no median and no spec row, and `signoff` runs the bench without the option, at its usual cost. Each link and form that misses stands in signoff/pending as `eye_holdout:KEY/FORM` with the errors of the run. The run writes the rows that it finds to build/eye/holdout_pending_rows.txt, and the report names every miss that the list lacks and every listed row that passes.

In the run named in doc/results/eye_sweep.md, the published form missed at all three links and the lumped form at one.

| link | published height / opening error (%) | lumped height / opening error (%) | kept run |
|---|---|---|---|
| TopMetal2 5 um, 4 S/m, 50 ohm, 20 mm, 20 Gb/s | 66.6 / 7.9 | 8.3 / 4.7 | 32x segments, T/3200 |
| TopMetal1 3 um, 0 S/m, 400 ohm, 20 mm, 10 Gb/s | 47.6 / 52.3 | 47.6 / 52.3 | 32x segments, T/3200, not settled |
| TopMetal2 10 um, 4 S/m, 400 ohm, 15 mm, 10 Gb/s | 72.7 / 21.6 | 4.8 / 0.4 | 4x segments, T/400 |

At G' = 4 S/m the published form reads the height low by two thirds or more, as at the grid's misses with high G', and the lumped form comes within 9%. The TopMetal1 link has G' = 0, where the two forms are the same, and the model puts it in Region 2 with about half of the height and half of the opening that ngspice measures. That link had not settled after five doublings, with moves of 7.20%, 4.27%, 2.47%, 1.39% and 1.04%, each smaller than the one before and far below its errors. Its 32x run alone took 2125 s of session time, and the 5 um link's 7369 s, so a sixth doubling was not run.

## Distributed shunts

The model and its check both use three lumped shunts. `wulex study distributed` shows what changes when your layout spreads the conductance along the line instead. It simulates every configuration of the eye sweep grid with G' > 0 at the CI setting twice, once on the three-shunt line and once with G'l/(4 N_s) at the far node of every segment, and compares both model forms with both circuits.

```
cargo run --release -- study distributed --jobs 8 --report doc/results/distributed_shunt.md
```

In the run named in doc/results/distributed_shunt.md, V_max moved by more than 1% at 557 of the 1000 configurations, and by up to 78% (4 S/m over 20 mm). The height or opening moved by more than 20% at 126 of them, all at G' of at least 2 S/m over 15 mm or more.

| model form | circuit | median height error (%) | median opening error (%) | misses |
|---|---|---|---|---|
| published | three shunts | 0.10 | 0.02 | 159 |
| published | spread shunts | 2.29 | 0.02 | 124 |
| lumped | three shunts | 0.00 | 0.01 | 36 |
| lumped | spread shunts | 2.75 | 0.00 | 152 |

On the circuit that it describes, the lumped form misses at 36 configurations against 159 for the published form. On a line with spread shunts neither form holds, because V_max itself is off, so a long line with high spread G' needs a model of its own.

## Limits of the model

Terminated and shunt-inserted links are covered by the eye model alone, because SPEF cannot carry a resistor to ground.

The branch T - t_r >= 2 t_tof gives the whole V_max, because it takes the far end as settled by 2 t_tof. A line whose R'l is several times Z0 settles far more slowly, so on such RC-like lines the settled branch can read the eye high, on the unsafe side. 20 mm of 1.64 um TopMetal1 with G' = 0 and R_t = 400 ohm at 2.5 Gb/s is such a link: `wulex eye` gives T - t_r = 320 ps against 2 t_tof = 298 ps, R'l = 256 ohm against Z0 = 67 ohm, and the whole V_max of 0.553 V as the eye height, while ngspice on the same three-shunt circuit reads the eye well below that, so the model fails on that link.

Frequency-dependent R and L are not modelled. A later part will extract them at one representative frequency per segment for branching nets, following "Interconnect RL Extraction at a Single Representative Frequency".

The driver is an ideal source matched to Z0. A real cell's output resistance differs from Z0 and is not part of the eye model.

The case file adds a region set to the main grid, because the model puts most of the main grid in Region 1. Its candidates are links of 1.64 um TopMetal1 at G' of at most 0.5 S/m, taken in the file's order by length, bit rate, R_t and G'. The model decides each candidate's jitter region with f_a = 0.34/t_r, and a candidate in Region 2 or Region 3 is kept while that region holds fewer than `per_region` configurations (20). Only candidates with T - t_r < 2 t_tof count, because a settled bit gives zero jitter in every region. The set fails to build when the candidates cannot fill both Region 2 and Region 3. Note that the set is chosen by the model's own rule, so a change to the model can change which configurations it holds.

## Design space

You explore the design space of the paper's Section III with `wulex optimum`. It evaluates the eye model at every point of a grid of inserted conductance G' and termination R_t for one link. It then prints where the eye area is largest and where the eye area per static current is largest.

```
cargo run --release -- optimum --layer TopMetal1 --width 1.64 --length 20 --svg build/optimum.svg
```

The command takes the link options of `wulex eye` except `--conductance`, `--termination` and `--swing`. The grid replaces the first two. The swing scales the eye area and the static current alike, so it cannot move an optimum.

| option | meaning | unit | default |
|---|---|---|---|
| `--conductances` | G' grid as START:STOP:STEP, both ends included, STOP on a step | S/m | 0:4:0.25 |
| `--terminations` | R_t grid as START:STOP:STEP, both ends included, STOP on a step | ohm | 25:400:25 |
| `--svg` | also write a contour map of the eye area to this file | | no map |

A range must have a positive step and a start no higher than its stop, both within the range of G' or R_t in "Running wulex eye", and it holds at most 1000 values. The grid must hold at least two points. The command fails with exit status 2 on a bad grid, and also when every eye of the grid is closed, in which case the message names the link.

The eye area is the eye height times the time opening divided by T, per volt of swing, as in the model steps above. An eye that the closure rule calls closed counts as area 0, so that an optimum never lands on a closed eye. The static current is the DC current that the source draws while it drives a 1, per volt of swing. Wulex takes it from the same solution of the three-shunt ladder that gives V_max, with Z0 as the source resistance. The shunts draw current that never reaches R_t, so the static current equals V_max/R_t only at G' = 0. The second figure is the eye area divided by the static current, in V per mA.

| printed name | meaning |
|---|---|
| `open_eyes` | number of grid points whose eye is open |
| `eye_area_g_s_per_m`, `eye_area_termination_ohm` | G' and R_t of the largest eye area |
| `eye_area_v` | the largest eye area, in V per volt of swing |
| `eye_area_static_current_ma` | static current at that point, in mA per volt of swing |
| `eye_area_place` | `interior`, `edge` or `corner` |
| `eye_area_sides` | the sides of the grid that the optimum lies on (`g_min`, `g_max`, `r_t_min`, `r_t_max`), or `none` |
| `per_current_v_per_ma` | the largest eye area per static current |
| `per_current_*` | the other figures of that optimum, named as for the eye area |

An optimum on an edge or in a corner is only the best point of the grid, and the true optimum may lie beyond it. Widen the range on the side that the `_sides` line names and run again. An axis with a single value puts every point on both of its sides. When two points share the largest figure, the first one in grid order wins, where the grid runs through every R_t for the lowest G' first.

The map shows the eye area over G' (across) and R_t (up) in ten bands of equal height, from white for no eye to dark blue for the largest area, with a contour line at each band boundary and a colour key at the right. A red circle marks the eye-area optimum and a magenta circle the optimum per static current. The map needs at least two values on each axis.

The table below comes from `wulex optimum --layer TopMetal1 --width 1.64 --length 20` with the rate and shunt form of each row, and from `wulex optimum --shunts published` for the default link, all on the default grid.

| link | shunts | G' (S/m) | R_t (ohm) | eye area (V) | place | G' per current (S/m) | R_t per current (ohm) | V per mA | place |
|---|---|---|---|---|---|---|---|---|---|
| 20 mm TopMetal1, 10 Gb/s | published | 0.75 | 200 | 0.040769 | interior | 0.25 | 75 | 0.009884 | interior |
| 20 mm TopMetal1, 10 Gb/s | lumped | 1 | 400 | 0.047192 | edge | 0.5 | 125 | 0.010057 | interior |
| 20 mm TopMetal1, 20 Gb/s | published | 1 | 150 | 0.030990 | interior | 0.5 | 75 | 0.006747 | interior |
| 20 mm TopMetal1, 20 Gb/s | lumped | 1.5 | 400 | 0.040045 | edge | 1 | 175 | 0.007644 | interior |
| 6 mm TopMetal2, 10 Gb/s | published | 0 | 400 | 0.770103 | corner | 0 | 400 | 0.398922 | corner |

With lumped shunts the eye area keeps rising slowly with R_t, by less than 2% from 400 ohm to 1000 ohm at 10 Gb/s, so its optimum stays on the `r_t_max` side for any grid that ends at 1000 ohm or below. The default link very nearly settles within one bit, so inserted conductance only lowers its eye and a higher R_t only raises V_max.

`wulex study optimum` checks the trade-off in ngspice on 20 mm of 1.64 um TopMetal1 at 10 and 20 Gb/s. For both forms and both figures it simulates the model's optimum and its neighbours inside the grid on the three-shunt line, each at its own converged setting, and reports whether ngspice puts the best of them at the same point. It also compares the static current with the source current of each run's `op`.

```
cargo run --release -- study optimum --jobs 8 --report doc/results/optimum.md
```

In the run named in doc/results/optimum.md, ngspice put the best of the simulated points at the model's optimum in none of the eight checks. In every check it preferred the neighbour one step of G' (0.25 S/m) lower, at the same R_t, so the true optimum in ngspice may lie lower still. The ngspice eye areas were 1.3 to 5.8 times the model's at these points, because on such long, lossy links eq. 1 closes the eye far more than ngspice does, and most at low G'. The model's static current agreed with ngspice to 2.1e-10%. Use the model's optimum as a starting point for such a link and confirm the choice of G' in ngspice.

