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

Mean models, the drawn core extracted; the cells' access devices at 0.20/0.24 um.
`signoff sim` runs the corner and, for model_read_failure's `at`, the corner at 1.08 V:
two equal runs at ss, sf and fs (one row here), two supplies at tt and ff. The rows
judge split_error_pct at every run (largest 2.31 %, ff; limit 15) and pfail_per_bit at
ss 1.08 V (1.02e-26; limit 1e-6). I_cell, C_bl and t_se are the read of 0's where one
column holds one figure. The five corners' figures are run Z's (the README), equal to a
`signoff sim ... model --corner tt,ss,ff,sf,fs --samples 0` on the same circuits, which
gave the two 1.08 V rows at tt and ff.

| corner | split_error_pct | split 0 / 1, transistors (mV) | model (mV) | latch 0 / 1, transistors | model | pfail_per_bit |
|---|---|---|---|---|---|---|
| tt | 1.45 | 142.6 / 141.2 | 144.6 / 141.8 | 123.2 / 121.7 | 125.9 / 123.1 | 2.21e-31 |
| tt at 1.08 V | 0.38 | 134.8 / 130.3 | 135.0 / 129.8 | 116.7 / 112.8 | 116.8 / 112.1 | 1.04e-25 |
| ss | 1.35 | 134.8 / 139.1 | 133.5 / 137.2 | 116.9 / 120.4 | 114.5 / 117.3 | 1.02e-26 |
| ff | 2.31 | 138.5 / 136.2 | 141.7 / 137.0 | 121.1 / 118.9 | 126.2 / 121.9 | 1.10e-31 |
| ff at 1.08 V | 1.19 | 133.1 / 116.1 | 134.7 / 117.0 | 116.3 / 101.5 | 118.9 / 103.3 | 1.69e-22 |
| sf | 1.86 | 130.5 / 121.4 | 128.4 / 119.1 | 116.0 / 108.0 | 113.8 / 105.6 | 2.40e-22 |
| fs | 1.49 | 138.1 / 133.2 | 140.1 / 134.0 | 117.2 / 113.2 | 119.4 / 113.9 | 1.30e-27 |

Parameters at each corner:

| corner | I_cell (uA) | sigma_I (uA) | V_trip (V) | I_rep (uA) | C_bl (fF) | C_c (fF) | C_rbl (fF) | t_rep (ps) | t_se 0 / 1 (ps) | mu_os (mV) | sigma_os (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 53.56 | 1.551 | 0.6536 | 51.11 | 45.92 | 3.26 | 46.30 | 82.5 | 124.0 / 121.3 | -0.057 | 10.01 |
| tt at 1.08 V | 40.29 | 1.419 | 0.5753 | 38.39 | 45.99 | 3.26 | 45.20 | 99.0 | 154.1 / 147.9 | -0.032 | 10.02 |
| ss | 29.00 | 1.076 | 0.5754 | 27.67 | 47.68 | 3.19 | 46.16 | 140.3 | 219.5 / 225.1 | -0.026 | 9.89 |
| ff | 89.99 | 2.084 | 0.7315 | 85.78 | 44.22 | 3.35 | 45.07 | 51.5 | 69.6 / 67.1 | -0.075 | 10.08 |
| ff at 1.08 V | 54.50 | 1.826 | 0.5725 | 51.87 | 44.35 | 3.34 | 44.00 | 71.7 | 109.6 / 95.0 | -0.057 | 10.09 |
| sf | 36.58 | 1.458 | 0.5964 | 35.21 | 45.99 | 3.27 | 44.07 | 100.9 | 161.5 / 149.4 | -0.026 | 10.10 |
| fs | 42.07 | 1.328 | 0.5539 | 39.53 | 46.02 | 3.26 | 45.93 | 101.9 | 153.3 / 146.2 | -0.045 | 9.89 |

sigma_I is a linear threshold sensitivity times the kit's Pelgrom term, 2.9-4.0 % of
I_cell (a DC draw of 200 cells, which adds the kit's width, length and mobility
mismatch, gave 4.3 % at sf: spice/bitcell.sp).

sigma_os from the sensitivities is 9.9-10.1 mV; the sa_offset bench's 30 mismatch
samples gave 10.5-10.6 mV (README, run Z). The model leaves out the kit's mobility
mismatch (factuo), which the samples draw, and takes each sensitivity as linear; which
of the two makes the 5 % was not run apart.

Run time: one run of the command, one thread, PSP on ngspice 45: 112-205 s a run in run Z
(six runs among the sign-off's others on 8 shared cores); the plan's budget is 3 minutes
a corner.

## The planted fault (tests/faults/replica_k_4.patch)

k = 4 active replica cells instead of 6 (two cells' word lines on vss; the drawn core
rebuilt from the patched schematic). On a patched copy at tt, mean models (`signoff sim
... model --corner tt` and `split --corner tt,ss` on the copy; k = 6 is run Z):

| | k = 6 | k = 4 (patched) |
|---|---|---|
| split at sae, transistors, read of 0 / 1 (mV) | 142.6 / 141.2 | 202.1 / 201.2 |
| split, model (mV) | 144.6 / 141.8 | 206.8 / 203.6 |
| split_error_pct | 1.45 | 2.31 |
| latch split at iso, transistors / model, read of 0 (mV) | 123.2 / 125.9 | 172.9 / 178.1 |
| replica time C_rbl (VDD - V_trip)/(k I_rep), model / the run's (ps) | 82.5 / 79.2 | 123.7 / 118.3 |
| t_se, read of 0 (ps) | 124.0 | 177.3 |
| pfail_per_bit | 2.21e-31 | 2.57e-55 |

The model follows the fault: its split grows by 43.0 % (read of 0), the transistors' by
41.8 %; the replica time by the 6/4 that k sets. The split bench on the same copy misses
split_ceiling (16.84 % of VDD at tt, 18.07 % at ss, limit 15), the row the fault entry
names; a larger split only lowers the failure rate, so the model's own rows still pass.

## Curves (make model-curves)

`make model-curves` (model/curves.py) runs the model bench at ss, 85 C over VDD 1.00 to
1.32 V (eight runs, two at a time, beside other runs: 983 s summed, 492 s from the first start to the last end) and plots doc/pfail_vdd.png
and, from the 1.08 V run's model_curve.csv, doc/pfail_sense_time.png (P_fail against the
development time t_se, the replica-timed one marked). It printed (run M):

| VDD (V) | pfail_per_bit | split_error_pct | split 0 / 1, transistors (mV) | latch split 0 / 1, model (mV) | I_cell (uA) | sigma_I (uA) | sigma_os (mV) |
|---|---|---|---|---|---|---|---|
| 1.00 | 1.37e-22 | 1.70 | 126.3 / 129.5 | 105.8 / 108.3 | 22.85 | 0.982 | 9.90 |
| 1.04 | 1.03e-24 | 1.57 | 130.6 / 134.9 | 110.3 / 113.1 | 25.87 | 1.031 | 9.88 |
| 1.08 | 1.02e-26 | 1.35 | 134.8 / 139.1 | 114.5 / 117.2 | 29.00 | 1.076 | 9.89 |
| 1.12 | 9.10e-29 | 1.02 | 138.8 / 143.2 | 118.7 / 121.5 | 32.23 | 1.116 | 9.91 |
| 1.16 | 8.93e-31 | 0.63 | 142.3 / 147.2 | 122.6 / 125.7 | 35.53 | 1.152 | 9.92 |
| 1.20 | 6.82e-33 | 0.50 | 145.6 / 150.8 | 126.5 / 129.6 | 38.90 | 1.183 | 9.92 |
| 1.26 | 5.32e-36 | 1.06 | 150.4 / 156.2 | 131.9 / 135.2 | 44.07 | 1.224 | 9.92 |
| 1.32 | 1.87e-38 | 1.16 | 154.0 / 161.4 | 135.5 / 140.1 | 49.33 | 1.258 | 9.90 |

Against t_se at ss 1.08 V (replica-timed: 219.5 ps for a 0, 225.1 ps for a 1): P_fail
1.1e-2 at 43.9 ps, 4.1e-7 at 95.1 ps, 6.0e-14 at 146.3 ps, 1.3e-22 at 197.6 ps, 2.1e-32
at 248.8 ps. The row's 1e-6 is reached at 90.6 ps (interpolated on the log): 0.41 of
the replica's timing.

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
