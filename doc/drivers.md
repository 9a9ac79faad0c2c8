# Drivers and logical effort

Wulex characterises seven driver cells of the kit with logical effort. For each cell it fits d = tau (g h + p) in ngspice on fanout-of-h chains, and from that fit it predicts ring-oscillator frequency and driver resistance at points that the fit never saw. Every simulation uses the kit's plain SPICE netlists of the cells (libs.ref/sg13g2_stdcell/spice) with the kit's PSP models, loaded through the kit's own .spiceinit. sg13g2_inv_1 is the reference inverter. Its g is 1 by definition, and its slope sets tau.

| cell | switching input | other inputs | sense |
|---|---|---|---|
| sg13g2_inv_1 | A | | inverting |
| sg13g2_inv_8 | A | | inverting |
| sg13g2_nand2_1 | A | B = 1 | inverting |
| sg13g2_nor3_1 | A | B = C = 0 | inverting |
| sg13g2_a21oi_1 | A1 | A2 = 1, B1 = 0 | inverting |
| sg13g2_mux2_1 | A0 | A1 = 0, S = 0 | non-inverting |
| sg13g2_xnor2_1 | A | B = 0 | inverting |

## Corners

| corner | MOS models | VDD | temperature | kit Liberty |
|---|---|---|---|---|
| typ | mos_tt | 1.20 V | 25 C | sg13g2_stdcell_typ_1p20V_25C |
| slow | mos_ss | 1.08 V | 125 C | sg13g2_stdcell_slow_1p08V_125C |
| fast | mos_ff | 1.32 V | -40 C | sg13g2_stdcell_fast_1p32V_m40C |

Under `signoff`, every deck includes the header that `signoff` writes for its corner (`$SIGNOFF_HEADER`), and the bench takes the corner from `$SIGNOFF_CORNER`. A `$SIGNOFF_CORNER` that is empty or names no corner stops the bench with a message that names the variable, its value and the three corners, and so does a `--corner` that differs from it. Outside `signoff` you name the corner with `--corner`, and Wulex writes a header with the same model sections. Each deck prints the supply it ran at, which must equal the corner's VDD.

## Fit

The input capacitance C_in is the charge drawn through the switching input over a full swing divided by the swing, averaged over the rising and the falling edge (decks/input_cap.sp). The input is a 50 ps ramp, and the output drives four copies of the cell.

A fanout chain (decks/fanout_chain.sp) has five identical stages. Each output drives the next stage and one dummy instance of the same cell with m = h - 1, and the last stage drives one instance with m = h. One dummy with a multiplier loads a net exactly as h - 1 separate copies do, at a fraction of the run time. The third stage's 50% to 50% delays of the rising and falling output are averaged into d, and d = tau (g h + p) is fitted by least squares at h = 1, 2 and 4. tau and p_inv come from sg13g2_inv_1, and g and p of every other cell are its slope and intercept divided by tau. The figure

k = tau g / C_in

is the cell's delay per unit load in ohms. The chains run at a largest step of 1 ps. The test `chain_step_converges` halves it for the fastest stage of the fit (sg13g2_inv_8 at h = 1 at typ, about 20 ps), which moved the delays by 0.03%. Each chain also checks that its third stage has settled to within 1% of a rail before each input edge, so a window that is too short fails instead of reading a short delay.

## Ring oscillators

A ring (decks/ring.sp) has eleven stages of the cell at fanout h = 3, 6 or 8, none of them a fit point. Each stage drives the next one and one dummy of the next cell with m = h - 1. The mux2_1 ring does not invert, so it has ten mux2_1 stages and one sg13g2_inv_1. A stage of a mixed ring has the electrical effort h C_in(next)/C_in(self), and the inverter's delay comes from its own fit. The prediction is

f = 1 / (2 sum d_i).

The ring starts from alternating levels with `uic`. Its maximum time step is 1/20 of the predicted stage delay, and the frequency is measured on v(n0) over 4 periods after 2 have passed, from the rising crossings of VDD/2. The run lasts 1.5 times those 7 predicted periods, and a ring with too few crossings fails. The test `ring_settings_converge` in tests/drivers_bench.rs halves the step and doubles both period counts for the sg13g2_inv_1 ring at h = 3 at typ, which moved the frequency by 0.014%. In a probe run outside the test suite, the same refinement moved the sg13g2_mux2_1 and sg13g2_xnor2_1 rings at h = 8 by 0.016% to 0.042% at typ and slow. A step of 1/10 of a stage delay moved the sg13g2_mux2_1 ring at h = 8 by 0.17% at typ and 0.18% at fast, past 0.1%, so the step stays at 1/20.

## Driver resistance

The cell drives an ideal ngspice `T` line of impedance Z0, terminated in Z0 to VSS for the rising output and to VDD for the falling output (decks/launched_step.sp). The line is twice as long as the run, so nothing returns from its far end and the driver sees Z0 alone. One run holds a copy of the cell for each Z0 and edge. The near end is read 1.5 ns after the input edge and must have moved by less than 0.1% since 1.125 ns. The launched step V_near, taken from the rail that the output starts at, gives

R = Z0 (V_s - V_near) / V_near

for each edge, and the two edges are averaged as logical effort averages them. The bench records each edge beside the average, because the stacked cells pull one way much more weakly than the other (sg13g2_nor3_1 pulls up about four times more weakly than it pulls down).

The driver behaves as a saturated current source with a small output conductance, so R(Z0) + (1 - e) Z0 is nearly constant for a cell. The prediction is

R(Z0) = k - (1 - e) Z0,

with k from the fit and 1 - e the slope of sg13g2_inv_1's resistance between 25 and 150 ohm. Nothing else is taken from a launched step, so every cell is judged at every Z0 of the sample, and sg13g2_inv_1 at 50, 75 and 100 ohm. A factor fitted on a cell's own launched step would cancel k, g and tau out of the prediction, and a wrong fit would then pass. The report also gives k/ln 2, the textbook reading of a driver resistance. In the run named under Results, it is 1.46 to 1.47 times the mean launched step over 25 to 150 ohm for sg13g2_inv_1 and 1.56 to 1.72 times for sg13g2_inv_8 (1.72 at fast). For sg13g2_nand2_1, sg13g2_nor3_1, sg13g2_a21oi_1, sg13g2_mux2_1 and sg13g2_xnor2_1, whose k itself reads 8% to 22% below the launched step, it is only 1.15 to 1.34 times the mean launched step at the three corners.

## Resistance of the stacked cells

The resistance row holds for the inverters and reads 8% to 22% low for sg13g2_nand2_1, sg13g2_nor3_1, sg13g2_a21oi_1, sg13g2_mux2_1 and sg13g2_xnor2_1 at every corner, while its error hardly moves with Z0. The bench therefore measures each cell's conducting networks at DC, and judges a second model of the launched resistance beside the first.

### Conducting networks

Wulex reads each cell's transistors from the kit's netlist and finds, for the drivers bench's side inputs, the one series path of on devices from the output to VDD for the rising output and to VSS for the falling one. It records the number of devices in series, which of them switches with the input, and whether that device's gate is the input pin or an inner node (the output stage of sg13g2_mux2_1). A path that branches, a net that floats at a gate, or an output that the input does not switch fails with the cell's name.

| cell | rising output | falling output |
|---|---|---|
| sg13g2_inv_1, sg13g2_inv_8 | 1 PMOS | 1 NMOS |
| sg13g2_nand2_1 | 1 PMOS | 2 NMOS, A next to the output |
| sg13g2_nor3_1 | 3 PMOS, A next to VDD | 1 NMOS |
| sg13g2_a21oi_1 | 2 PMOS, A1 next to VDD | 2 NMOS, A1 next to the output |
| sg13g2_mux2_1 | 1 PMOS, gate on an inner node | 1 NMOS, gate on an inner node |
| sg13g2_xnor2_1 | 2 PMOS, A next to VDD | 2 NMOS, A next to VSS |

One ngspice session for each cell and corner (decks/pull_dc.sp) sweeps both networks twice in 5 mV steps. The first sweep holds the switching input fully on and forces the output from the rail that it starts at to mid-rail. The second holds the output at that rail and sweeps the switching input from off to fully on. Each network gives three currents, taken in the sense that moves the output:

| figure | meaning |
|---|---|
| current at the rail | output at its starting rail, input fully on (the launched step's operating point) |
| swing mean | mean over the output's swing from the rail to mid-rail, input fully on |
| input-ramp mean | mean over the input's swing from off to on, output held at the rail |

A network that carries less than 1 uA at its rail fails as not conducting, and so does a session whose two sweeps disagree by more than 1% on the current at the rail.

### Cause of the error

The swing mean does not explain the error. Over the swing from the rail to mid-rail a stack keeps 0.95 to 0.97 of its current at the rail and the inverter 0.92 to 0.95, so a k that followed the swing mean would read only 1.3% to 2.8% low. The input-ramp mean explains it, to within 4 points, for the single-stage cells with two devices in series. The current of a stack grows with the input more like a single device, because the switching device limits it while the others are held fully on, and a stack loses most of its penalty only once the input is fully on. The chains of the fit see the ramp, and the launched step sees only the end of it. The table gives the worst error of the resistance row by cell and the error that each mean of the cell's own networks accounts for, from the run named in doc/results/drivers.md.

| cell | error, typ / slow / fast | accounted for by the swing mean | accounted for by the input-ramp mean |
|---|---|---|---|
| sg13g2_nand2_1 | -8.0% / -7.9% / -9.0% | -1.4% / -1.3% / -1.7% | -7.4% / -8.4% / -7.2% |
| sg13g2_a21oi_1 | -18.0% / -17.6% / -19.6% | -2.4% / -2.3% / -2.6% | -18.9% / -19.1% / -18.6% |
| sg13g2_xnor2_1 | -18.5% / -16.8% / -21.5% | -2.4% / -2.3% / -2.6% | -21.3% / -20.4% / -22.3% |
| sg13g2_nor3_1 | -17.4% / -16.4% / -19.3% | -2.7% / -2.7% / -2.8% | -28.1% / -27.7% / -27.9% |
| sg13g2_mux2_1 | -14.0% / -13.5% / -15.5% | 0.0% | not comparable |

The three-device pull-up of sg13g2_nor3_1 is over-explained, by 9 to 11 points. sg13g2_mux2_1 has another cause. Its output stage has the devices of sg13g2_inv_1, and its launched step equals the inverter's to 0.01% (4564.5 ohm against 4564.1 ohm into 50 ohm at typ). Its error is its own k, which is 14% below the inverter's (3976 ohm against 4620 ohm at typ). The likely reason is that the input slew of a two-stage cell's output stage does not grow with the load, so the slope of its delay holds less of the slew's share than an inverter's does, but no run of its own has checked that reading. The input sweep of sg13g2_mux2_1 passes through its first stage, so its input-ramp mean says nothing about the output network.

These DC runs are diagnostics. A model that took a cell's own current at the rail would reproduce its launched step and could never fail, so no figure of the cell's own sweeps enters a prediction.

### Stacked model

The stacked model keeps the fit and scales k by the shape of the cell's networks, built from sg13g2_inv_1's own transistors. One more session at each corner sweeps stacks of sg13g2_inv_1's NMOS and PMOS (its w, l and diffusion parameters as the kit's netlist gives them), one stack for each distinct series count and switching position among the cells' networks. For the rising and falling stack of a cell, with I_on their current at the rail and I_ramp their input-ramp mean,

s = [(1/I_on,rise + 1/I_on,fall) / (1/I_ramp,rise + 1/I_ramp,fall)] / [the same for sg13g2_inv_1's two devices]

and the prediction is

R(Z0) = s k - (1 - e) Z0.

s is 1 for every cell whose networks are single devices (both inverters and sg13g2_mux2_1), so the model equals k - (1 - e) Z0 there. The cell-specific numbers are k from the fit, the series counts and switching positions from the netlist, and nothing else. The widths of the cell's own devices are not used, and no launched step but sg13g2_inv_1's enters, so a factor of 2 in k, g or tau moves the prediction by a factor of 2 (planted fault `k_doubled_stacked`). The form of s was chosen after the typ figures of the resistance row had been read, and the slow and fast figures were computed with it unchanged.

The row `stack_resistance_worst_error_pct` judges this model at the same cells and impedances as the resistance row, at every corner, with the same 5% bound and the same rule for listed cells. Its figures in the study named in doc/results/drivers.md are:

| cell | s (typ) | worst error, typ | slow | fast |
|---|---|---|---|---|
| sg13g2_inv_1 | 1 | +0.37% | +0.41% | -0.27% |
| sg13g2_inv_8 | 1 | +0.74% | +0.80% | -3.49% |
| sg13g2_nand2_1 | 1.080 | -0.57% | +0.66% | -1.85% |
| sg13g2_a21oi_1 | 1.233 | +1.37% | +2.10% | -0.95% |
| sg13g2_xnor2_1 | 1.271 | +3.95% | +4.77% | +1.63% |
| sg13g2_nor3_1 | 1.386 | +14.96% | +15.38% | +12.17% |
| sg13g2_mux2_1 | 1 | -14.01% | -13.54% | -15.49% |

sg13g2_nor3_1 and sg13g2_mux2_1 miss it at every corner and stand in signoff/pending by name for this row. The resistance row, its bound and its listed cells are unchanged.

### Which resistance to use

For a link driven by one of these cells, you take R(Z0) = s k - (1 - e) Z0 for sg13g2_inv_1, sg13g2_inv_8, sg13g2_nand2_1, sg13g2_a21oi_1 and sg13g2_xnor2_1. It is within 5% of the launched step at 25 to 150 ohm at every corner in the runs above, and within 2.1% for the inverters, sg13g2_nand2_1 and sg13g2_a21oi_1, apart from sg13g2_inv_8 at fast (-3.5%). Note that sg13g2_xnor2_1 comes within 0.3 points of the bound at slow. For sg13g2_nor3_1 and sg13g2_mux2_1 no model from the fit passes, so you use the launched resistance that the bench measures (build/drivers/CORNER/launches.csv, and the Driver resistance tables of doc/results/drivers.md), which is an ngspice run and not a prediction. k - (1 - e) Z0 reads 12% to 16% low for them, and s k - (1 - e) Z0 reads 12% to 16% high for sg13g2_nor3_1. The edges differ much more than the cells do: sg13g2_nor3_1 pulls up about four times more weakly than it pulls down, so a link that depends on one edge should take that edge's launched resistance, which only the measurement gives. k/ln 2 is never the resistance to use: in the runs above it reads 46% to 72% high for the inverters and 15% to 34% high for the other five cells.

## Kit delays

The logical-effort delay tau (g h + p) is compared with the kit's Liberty of the same corner at h = 1, 2, 4, 6 and 8, at the load h C_in and at the input slews (20% to 80%) that the chain measured at the third stage's input. sta/kit_delays.tcl reads the kit's value with OpenSTA. It links a one-cell netlist, sets the side inputs with `set_case_analysis`, and prints the delay report of the one timing edge whose `when` matches the side inputs (`!B` for sg13g2_xnor2_1, none for the other cells). The Tcl is OpenSTA's own `report_dcalc` per edge, so Wulex has no Liberty reader or interpolator for this. Any warning or error in the OpenSTA log fails the run. The error of a point is (model - kit)/kit on the average of the rising and falling delays.

## Running the bench

You run one corner's CI sample with

```
cargo run --release -- bench drivers --corner typ --jobs 2
```

and every point at all three corners, which is the study that writes doc/results/drivers.md, with

```
cargo run --release -- bench drivers --full --report doc/results/drivers.md
```

| sample | chains (fit and kit) | rings | Z0 (ohm) |
|---|---|---|---|
| CI, typ | h = 1, 2, 4, 6, 8 | h = 3, 6, 8 | 25, 50, 75, 100, 150 |
| CI, slow and fast | h = 1, 2, 4 | h = 6 | 50, 150, and 25 for sg13g2_inv_1's slope |
| full, every corner | h = 1, 2, 4, 6, 8 | h = 3, 6, 8, and h = 12 at typ | 25, 50, 75, 100, 150 |

Each run has its own folder under build/drivers/CORNER/runs/, with the rendered deck, the kit's .spiceinit and the ngspice log. The bench writes fit.csv, points.csv, launches.csv (the resistance of each edge and their average), pull.csv (the three currents of every network and stack), run_times.csv and pending_rows.txt for each corner, and the report build/drivers/report.md. A run whose key matches a run kept in build/runs/reuse is copied from there instead of simulated, as the README describes, and the bench and its report say how many runs of each corner were taken that way.

| name | figure | bound |
|---|---|---|
| `ring_frequency_worst_error_pct` | worst ring-frequency error over the judged cells | at most 5 |
| `resistance_worst_error_pct` | worst resistance error of k - (1 - e) Z0 over the judged cells | at most 5 |
| `stack_resistance_worst_error_pct` | worst resistance error of s k - (1 - e) Z0 over the judged cells | at most 5 |
| `kit_median_error_pct` | median delay error against the kit's table | at most 25 |
| `delay_worst_error_pct` | worst delay error against the chains at h = 6 and 8 | at most 5, at typ |
| `cells_fitted`, `*_points` | cells with a fit, and points judged by each row | |
| `tau_ps`, `g_*`, `p_*`, `k_ohm_*`, `c_in_ff_*`, `kit_median_error_pct_*` | fitted figures and kit medians of each cell | recorded |
| `*_listed_error_pct_*` | worst error of a cell that the pending list leaves out of a row | recorded |

A worst error is the largest in size. The unseen-point bound is 5% or 2 ps, whichever is larger, and the delays at h = 6 and 8 are all above 40 ps, where 5% is the larger.

## Cells left out of a row

A cell whose model misses a row at a corner is left out of that row only where signoff/pending lists it under `cell:CELL/CORNER/ROW` (for example `cell:sg13g2_nor3_1/typ/resistance`), and the reason must give its measured error in percent. The bench reads the committed list. Any other cell that misses fails its row, because its error enters the row's figure, and a cell that prints no figure fails the bench. A listed cell whose points all pass fails the bench with a message to remove its row, so the list cannot hold a cell that has recovered. The bench writes the rows that it would list to build/drivers/CORNER/pending_rows.txt.

## Results

doc/results/drivers.md gives every fitted figure, prediction and error by cell, point and corner for the run named in its first lines. That run took its chain, ring, capacitance and launched-step runs from the runs kept by `wulex bench drivers --full --jobs 6`, which simulated every point at 20:11 UTC on the same day, and ran the pull-network sessions of slow and fast again. In that run the rings of all seven cells are within 3.3% at h = 3, 6 and 8 at every corner, and the logical-effort delays at h = 6 and 8 are within 3.8% of their chains. The kit medians are 5.8% to 5.9% by corner and 3.2% to 8.9% by cell and corner, and the plain netlists are faster than the kit's tables at every point but one (sg13g2_xnor2_1 at h = 1 at fast, 0.03% slower). Both inverters' resistance is within 1% at typ and slow and within 3.5% at fast. The stacked and two-stage cells read low at every corner: sg13g2_nand2_1 by 8% to 9%, sg13g2_mux2_1 by 13% to 16%, and sg13g2_nor3_1, sg13g2_a21oi_1 and sg13g2_xnor2_1 by 16% to 22%. Those cells stay listed by name in signoff/pending for that row. The stacked model of the section above passes for sg13g2_nand2_1, sg13g2_a21oi_1 and sg13g2_xnor2_1 at every corner, and sg13g2_nor3_1 and sg13g2_mux2_1 are listed for its row. k/ln 2 reads 836 ohm for sg13g2_inv_8 at typ, 56% above its launched step into 50 ohm.

At h = 12 at typ, which no gate covers, sg13g2_mux2_1 reads 5.5% low and sg13g2_a21oi_1 4.5% high. sg13g2_mux2_1 stands in signoff/pending as a miss of the stress fanout.
