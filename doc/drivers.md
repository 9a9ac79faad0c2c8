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

Under `signoff`, every deck includes the header that `signoff` writes for its corner (`$SIGNOFF_HEADER`), and the bench takes the corner from `$SIGNOFF_CORNER`. Outside `signoff` you name the corner with `--corner`, and Wulex writes a header with the same model sections. Each deck prints the supply it ran at, which must equal the corner's VDD.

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

with k from the fit and 1 - e the slope of sg13g2_inv_1's resistance between 25 and 150 ohm. Nothing else is taken from a launched step, so every cell is judged at every Z0 of the sample, and sg13g2_inv_1 at 50, 75 and 100 ohm. A factor fitted on a cell's own launched step would cancel k, g and tau out of the prediction, and a wrong fit would then pass. The report also gives k/ln 2, the textbook reading of a driver resistance, which is about 50% above the launched step.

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

Each run has its own folder under build/drivers/CORNER/runs/, with the rendered deck, the kit's .spiceinit and the ngspice log. The bench writes fit.csv, points.csv, launches.csv (the resistance of each edge and their average), run_times.csv and pending_rows.txt for each corner, and the report build/drivers/report.md. A run whose key matches a run kept in build/runs/reuse is copied from there instead of simulated, as the README describes, and the bench and its report say how many runs of each corner were taken that way.

| name | figure | bound |
|---|---|---|
| `ring_frequency_worst_error_pct` | worst ring-frequency error over the judged cells | at most 5 |
| `resistance_worst_error_pct` | worst resistance error over the judged cells | at most 5 |
| `kit_median_error_pct` | median delay error against the kit's table | at most 25 |
| `delay_worst_error_pct` | worst delay error against the chains at h = 6 and 8 | at most 5, at typ |
| `cells_fitted`, `*_points` | cells with a fit, and points judged by each row | |
| `tau_ps`, `g_*`, `p_*`, `k_ohm_*`, `c_in_ff_*`, `kit_median_error_pct_*` | fitted figures and kit medians of each cell | recorded |
| `*_listed_error_pct_*` | worst error of a cell that the pending list leaves out of a row | recorded |

A worst error is the largest in size. The unseen-point bound is 5% or 2 ps, whichever is larger, and the delays at h = 6 and 8 are all above 40 ps, where 5% is the larger.

## Cells left out of a row

A cell whose model misses a row at a corner is left out of that row only where signoff/pending lists it under `cell:CELL/CORNER/ROW` (for example `cell:sg13g2_nor3_1/typ/resistance`), and the reason must give its measured error in percent. The bench reads the committed list. Any other cell that misses fails its row, because its error enters the row's figure, and a cell that prints no figure fails the bench. A listed cell whose points all pass fails the bench with a message to remove its row, so the list cannot hold a cell that has recovered. The bench writes the rows that it would list to build/drivers/CORNER/pending_rows.txt.

## Results

doc/results/drivers.md gives every fitted figure, prediction and error by cell, point and corner for the run named in its first lines. In that run the rings of all seven cells are within 3.3% at h = 3, 6 and 8 at every corner, and the logical-effort delays at h = 6 and 8 are within 3.8% of their chains. The kit medians are 5.8% to 5.9% by corner and 3.2% to 8.9% by cell and corner, and the plain netlists are faster than the kit's tables at every point but one (sg13g2_xnor2_1 at h = 1 at fast, 0.03% slower). Both inverters' resistance is within 1% at typ and slow and within 3.5% at fast. The stacked and two-stage cells read low at every corner: sg13g2_nand2_1 by 8% to 9%, sg13g2_mux2_1 by 13% to 16%, and sg13g2_nor3_1, sg13g2_a21oi_1 and sg13g2_xnor2_1 by 16% to 22%. Those cells are listed by name in signoff/pending until a model that takes its numbers from the fit passes. k/ln 2 reads 836 ohm for sg13g2_inv_8 at typ, 56% above its launched step into 50 ohm.

At h = 12 at typ, which no gate covers, sg13g2_mux2_1 reads 5.5% low and sg13g2_a21oi_1 4.5% high. sg13g2_mux2_1 stands in signoff/pending as a miss of the stress fanout.
