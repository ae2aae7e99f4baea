# INVAL's read model: equations, parameters, agreement

The model (`model/`, Python with numpy and scipy) predicts the bitline split at sense
enable, the split the latch resolves, and the read-failure rate of a bit, for a read of
0 and of 1, at a corner. It is signoff's command bench `model` (signoff/inval.toml):
`python3 -m model` at each corner, which makes every parameter from block runs of its
own through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (the drawn core extracted), reruns
the split bench's circuit for the transistors' split, and prints the figures of the rows
model_split_agreement (split_error_pct, at most 15 at every corner) and
model_read_failure (pfail_per_bit, stretch, at ss 1.08 V).

Files: `model/equations.py` (one function an equation), `model/blocks.py` (the block
runs), `model/spice.py` (decks, ngspice, reading back), `model/__main__.py` (the bench),
`model/curves.py` (`make model-curves`), `tests/test_model.py`.

## Equations (plan "Model" and "Budgets"; design review R6, R20)

    dV_se  = I_cell t_se / C_bl
    t_se   = C_rbl (VDD - V_trip) / (k I_rep) + t_d2s - t_lead
    dV     = dV_se - dV_iso
    P_fail = P(dV(I_cell) < V_os),  I_cell ~ N(mu_I, sigma_I),  V_os ~ N(mu_os, sigma_os)

dV is linear in I_cell (dV_iso is a share of dV_se), so dV - V_os is normal and P_fail
is one Gaussian tail: P_fail = Q((g mu_I - mu_os') / sqrt(g^2 sigma_I^2 + sigma_os^2))
with g = dV / I_cell and mu_os' the mean offset signed against the data value (the
offset is the bl - blb above which the amplifier reads 1: it works against a 1 when
positive, against a 0 when negative). pfail_per_bit is the worse of the two values.
Spreads: sigma of a figure = sqrt(sum_i (d figure / d Vt_i * A_Vt / sqrt(W_i L_i))^2),
A_Vt = 3.9 mV um (NMOS), 2.2 mV um (PMOS), the kit's delvto terms
(sg13g2_moslv_mismatch.lib).

## How each term is measured (model/blocks.py), at the corner

| term | block run | how |
|---|---|---|
| I_cell, g(V) | the netlist's bitcell, DC | word line swept 0 to VDD, both bitlines at VDD, the cell holding the value read; I_cell at VDD; g(V) = I(V_wl)/I_cell |
| sigma_I | a copy of the bitcell with a gate source on each device | +-5 mV on each of the six gates in turn (central difference), times Pelgrom |
| V_trip | the drawn core (inval_core), DC | rbl swept with rwl low: rbl where the detector's first stage crosses VDD/2 (as bench/core_det.sp) |
| I_rep | the drawn core, DC | rwl at VDD, rbl held at each level from V_trip to VDD: the column's current over k, its mean taken as 1/mean(1/I) over the swing (time = C dV / I), R6 |
| k | spice/replica_col.sp | the cells on rwl, counted as layout/core.tcl counts them to draw the column |
| C_rbl | the drawn core, transient | rbl ramped VDD to V_trip and back, rwl low: 2 C dV from the source's charge (as bench/core_rbl.sp) |
| C_bl | a data column: 16 schematic cells, the drawn periphery, the dout latch | each line ramped VDD to 0.88 VDD and back with the other held; the held line's charge gives their coupling C_c; C_bl = (C_1 C_2 - C_c^2)/(C_2 - C_c), the read line's load with the high line floating, as in a read |
| mu_os | the drawn amplifier (inval_core), transient bisection | as bench/sa_offset.sp: bitlines through 1 kOhm, sae and iso at 0.35 ns, 14 halvings of +-50 mV |
| sigma_os | a copy of the schematic amplifier with a gate source on each device | the same bisection with +-5 mV on each of the seven gates, times Pelgrom |
| t_lead, t_d2s | the split bench's circuit (bench/split.sp, rerun with rwl, rbl and the word lines saved) | its edges, in the cell's effective time (below); its bitlines are not used |
| dV_iso | a data column drawn by a current source of I_cell for the read's effective time, sae and iso replayed from the split run | (bitline split - latch split) / bitline split at iso's 50 % rise, R20 |
| split (transistors) | the same split run | meas/split.py's reads: the split at sae's 50 % rise, each data value |

Effective time. The word lines and rwl are ramps of about 100-150 ps inside a pulse of
about 200 ps, so a 50 % to 50 % time does not say how much charge a cell moved. A line
that conducts counts as the integral of g(V(t)): the word line's effective width W is the
integral of g over its pulse; the replica's time in the run is the integral of g(rwl)
up to rbl's crossing of V_trip, which places rwl's effective start; t_lead is the data
word line's 50 % rise less rwl's (copies of one row driver: equal edge shapes), which
places the word line's effective start; its effective end is that start plus W, and
t_d2s runs from the detector's trip to that end. Then t_se = W + (the model's replica
time - the run's), so the comparison tests the cell current, C_bl and the replica term
(C_rbl, V_trip, k, I_rep), each from its own block run, against the transistors.
t_d2s ends where the cell stops drawing its bitline, the word line's effective fall,
which comes before sense enable (R15); the bitline split is flat from there to sae.

## Figures (signoff sim signoff/inval.toml model --corner C --samples 0)

Mean models, the drawn core extracted. `signoff sim` runs the corner and, for
model_read_failure's `at`, the corner at 1.08 V: two equal runs at ss, sf and fs (one
row here), two supplies at tt and ff. The rows judge split_error_pct at every run
(largest 3.05 %, ff; limit 15) and pfail_per_bit at ss 1.08 V (4.55e-23; limit 1e-6).
I_cell, C_bl and t_se are the read of 0's where one column holds one figure.

| corner | split_error_pct | split 0 / 1, transistors (mV) | model (mV) | latch 0 / 1, transistors | model | pfail_per_bit |
|---|---|---|---|---|---|---|
| tt | 1.92 | 146.8 / 144.5 | 149.7 / 146.3 | 128.2 / 126.1 | 128.9 / 125.7 | 1.69e-28 |
| tt at 1.08 V | 0.34 | 141.7 / 136.2 | 142.2 / 136.2 | 124.0 / 119.3 | 121.2 / 116.1 | 5.25e-23 |
| ss | 0.48 | 139.4 / 143.7 | 138.9 / 143.0 | 122.2 / 125.8 | 117.4 / 120.4 | 4.55e-23 |
| ff | 3.05 | 142.6 / 136.3 | 146.9 / 139.1 | 126.2 / 120.8 | 129.9 / 123.0 | 1.31e-29 |
| ff at 1.08 V | 0.91 | 142.1 / 123.3 | 143.4 / 124.1 | 125.5 / 109.1 | 125.0 / 108.3 | 3.19e-21 |
| sf | 1.02 | 137.5 / 127.8 | 136.2 / 126.5 | 123.7 / 114.9 | 119.5 / 111.1 | 6.47e-20 |
| fs | 2.19 | 142.4 / 136.3 | 145.5 / 138.6 | 122.2 / 117.2 | 122.3 / 116.4 | 5.03e-25 |

Parameters at each corner:

| corner | I_cell (uA) | sigma_I (uA) | V_trip (V) | I_rep (uA) | C_bl (fF) | C_c (fF) | C_rbl (fF) | t_rep (ps) | t_se 0 / 1 (ps) | mu_os (mV) | sigma_os (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 60.03 | 2.625 | 0.6751 | 57.13 | 46.22 | 3.27 | 45.84 | 70.2 | 115.2 / 112.4 | -0.057 | 10.01 |
| tt at 1.08 V | 42.86 | 2.332 | 0.6034 | 40.68 | 46.29 | 3.26 | 44.61 | 87.1 | 153.6 / 146.8 | -0.045 | 10.02 |
| ss | 32.02 | 1.830 | 0.6042 | 30.44 | 47.98 | 3.19 | 45.92 | 119.7 | 208.3 / 213.9 | -0.026 | 9.89 |
| ff | 100.29 | 3.491 | 0.7483 | 95.25 | 44.52 | 3.35 | 44.74 | 44.8 | 65.2 / 61.6 | -0.075 | 10.07 |
| ff at 1.08 V | 55.60 | 2.881 | 0.6011 | 52.61 | 44.65 | 3.35 | 43.06 | 65.3 | 115.2 / 99.4 | -0.057 | 10.09 |
| sf | 37.56 | 2.354 | 0.6257 | 35.81 | 46.28 | 3.28 | 43.93 | 92.9 | 167.9 / 155.5 | -0.032 | 10.10 |
| fs | 46.57 | 2.217 | 0.5775 | 43.88 | 46.32 | 3.26 | 45.88 | 87.6 | 144.7 / 137.5 | -0.045 | 9.89 |

sigma_os from the sensitivities is 9.9-10.1 mV; the sa_offset bench's 30 mismatch
samples gave 10.5-10.6 mV (README, run W). The model leaves out the kit's mobility
mismatch (factuo), which the samples draw, and takes each sensitivity as linear; which
of the two makes the 5 % was not run apart.

Run time: one run of the command, one thread, PSP on ngspice 45: 56-82 s a run (the split circuit's rerun 29-39 s of it), two runs side by side on
8 shared cores; the plan's budget is 3 minutes a corner.

## The planted fault (tests/faults/replica_k_4.patch)

k = 4 active replica cells instead of 6 (two cells' word lines on vss; the drawn core
rebuilt from the patched schematic). On a patched copy at tt, mean models:


| | k = 6 | k = 4 (patched) |
|---|---|---|
| split at sae, transistors, read of 0 / 1 (mV) | 146.8 / 144.5 | 204.6 / 202.7 |
| split, model (mV) | 149.7 / 146.3 | 210.5 / 206.6 |
| split_error_pct | 1.92 | 2.87 |
| latch split at iso, transistors / model, read of 0 (mV) | 128.2 / 128.9 | 177.0 / 179.4 |
| replica time C_rbl (VDD - V_trip)/(k I_rep), model / the run's (ps) | 70.2 / 67.3 | 105.3 / 100.7 |
| t_se, read of 0 (ps) | 115.2 | 162.1 |
| pfail_per_bit | 1.69e-28 | 1.64e-44 |

The model follows the fault: its split grows by 40.6 % (read of 0), the transistors' by
39.4 %; the replica time by the 6/4 that k sets. The split bench on the same copy misses
split_ceiling (17.05 % of VDD at tt, 18.37 % at ss, limit 15), the row the fault entry
names; a larger split only lowers the failure rate, so the model's own rows still pass.

## Curves (make model-curves)

`make model-curves` (model/curves.py) runs the model bench at ss, 85 C over VDD 1.00 to
1.32 V (eight runs, 252 s with two at a time) and plots doc/pfail_vdd.png and, from
the 1.08 V run's model_curve.csv, doc/pfail_sense_time.png (P_fail against the
development time t_se, the replica-timed one marked). It printed:

| VDD (V) | pfail_per_bit | split_error_pct | split 0 / 1, transistors (mV) | latch split 0 / 1, model (mV) | I_cell (uA) | sigma_I (uA) | sigma_os (mV) |
|---|---|---|---|---|---|---|---|
| 1.00 | 3.33e-19 | 1.03 | 132.9 / 135.3 | 110.0 / 112.5 | 24.02 | 1.626 | 9.90 |
| 1.04 | 3.46e-21 | 0.68 | 136.0 / 140.2 | 113.9 / 116.9 | 27.91 | 1.733 | 9.88 |
| 1.08 | 4.55e-23 | 0.48 | 139.4 / 143.7 | 117.4 / 120.4 | 32.02 | 1.830 | 9.89 |
| 1.12 | 5.57e-25 | 0.28 | 142.6 / 147.2 | 120.9 / 124.0 | 36.30 | 1.917 | 9.91 |
| 1.16 | 7.48e-27 | 0.42 | 145.4 / 150.5 | 124.0 / 127.7 | 40.73 | 1.995 | 9.92 |
| 1.20 | 8.53e-29 | 0.93 | 147.8 / 153.7 | 127.2 / 131.2 | 45.31 | 2.064 | 9.92 |
| 1.26 | 1.09e-31 | 1.69 | 151.2 / 158.2 | 131.7 / 136.3 | 52.37 | 2.154 | 9.92 |
| 1.32 | 2.23e-34 | 2.33 | 153.7 / 162.3 | 135.4 / 140.9 | 59.64 | 2.228 | 9.90 |

Against t_se at ss 1.08 V (replica-timed: 208.3 ps for a 0, 213.9 ps for a 1): P_fail
9.4e-3 at 41.7 ps, 4.1e-7 at 90.2 ps, 2.8e-13 at 138.8 ps, 3.9e-20 at 187.4 ps, 7.5e-27
at 236.0 ps. The row's 1e-6 is reached at 86.7 ps (interpolated on the log): 0.42 of the replica's timing.

## What the model leaves out

- The replica's and the detector's own mismatch (the k cells' mean current, the
  detector's trip): the plan's P_fail draws only the cell current and the offset.
- The kit's mobility mismatch (factuo): sigma_os reads about 5 % under the sampled one.
- I_cell is normal with the spread of a linear sensitivity; a threshold shift lowers
  the current more at the low word-line levels of the pulse's edges than at VDD, and the
  far tail of the current is not Gaussian: the rates far below 1e-9 are the model's
  arithmetic, not a measured tail.
- dV_iso is a fixed share of the split at the read's timing; over the sense-time sweep
  (t_se free) the share is held, though an earlier sae_tst edge changes the time from
  the word line's end to iso's close.
- The bitline's charge moved by the word line's edges through the cells' gates, and the
  drop of the cell current as its bitline falls (about 3 % over 200 mV at tt), are not
  in the linear model; they are within the agreement above.
