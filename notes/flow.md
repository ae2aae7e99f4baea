# inval_bist through the kit's OpenROAD flow

`flow/run.sh` (also `make flow`, and the bench `bist_flow` in `signoff/inval.toml`) takes
`rtl/inval_bist.sv` through the stock OpenROAD-flow-scripts in `$FLOW_HOME`, platform
ihp-sg13g2, from synthesis to the finished layout, then times that layout again at the
slow and the fast Liberty corner, one corner an OpenROAD session. It prints:

    route_violations = N   detailed-route DRC violations left when routing ends
    setup_slack_ns = X     least setup (and recovery) slack over slow and fast
    hold_slack_ns = Y      least hold (and removal) slack over slow and fast

Rows `bist_route` (max 0), `bist_setup_slack` and `bist_hold_slack` (min 0) judge them.

## Files

| file | what |
|---|---|
| `flow/config.mk` | the ORFS design configuration (DESIGN_CONFIG) |
| `flow/constraint.sdc` | clock, derate, the macro's pin budgets, drivers and loads |
| `flow/make_tracks.tcl`, `flow/fastroute.tcl` | routing tracks on the cells' grid; global-route layer adjustment |
| `flow/report.tcl` | timing of `6_final.odb` with its SPEF at one Liberty corner |
| `flow/run.sh` | the flow and the two timing sessions, then the three figures |
| `flow/figures.py` | reads the three figures from the work folder (tests/test_flow_figures.py) |
| `flow/plot_layout.py` | draws `doc/inval_bist.png` from the finished layout |

## What the script does

1. Empties `build/flow/{results,logs,reports,objects}` and the timing logs, so no earlier
   run's result is read.
2. `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow NUM_CORES=2 finish`:
   yosys (read_slang) synthesis, floorplan, placement, clock tree, global and detailed
   routing, fill, OpenRCX extraction (`6_final.spef`) and the GDS merge. Nothing is written
   under `$FLOW_HOME` or the project's sources; the log is `build/flow/flow.log`.
3. Routing violations (read by `flow/figures.py`): the router's count at the end
   (`detailedroute__route__drc_errors` in `logs/.../5_2_route.json`), which must equal
   the violations listed in `reports/.../5_route_drc.rpt`.
4. For slow (`sg13g2_stdcell_slow_1p08V_125C`) and fast (`sg13g2_stdcell_fast_1p32V_m40C`):
   a fresh OpenROAD session reads that Liberty alone, `6_final.odb`, `flow/constraint.sdc`
   (with its 5 % derate), propagates the clock and reads the flow's SPEF; the worst setup
   and hold slack over all path groups (clock and asynchronous) come from OpenSTA, in
   one line of `build/flow/sta_slow.log` and `sta_fast.log` with the worst paths.
5. `flow/figures.py` prints the least of each over both corners.

It exits non-zero, printing no figure, if ORFS under FLOW_HOME (default /opt/orfs/flow),
a tool or the RTL is missing, if any flow step fails, if `6_final.odb`, the SPEF, the
routing metrics or the DRC report is missing or the two counts disagree, or if a corner
times no path (an infinite worst slack, as with an SDC that has no clock). Runs of those
cases (no RTL, an RTL with a syntax error, a FLOW_HOME without ORFS, an SDC without a
clock) each ended with exit 1; `tests/test_flow_figures.py` holds the reading of the
figures to known work folders (`tests/cases/flow_*`: counts, the least in both orders,
garbled and missing files).

## Settings and why

- `CORNERS = slow fast` with `SLOW_LIB_FILES` and `FAST_LIB_FILES`: the stock flow repairs
  one corner otherwise; with both, setup is repaired at slow and hold at fast.
- `HOLD_SLACK_MARGIN = 0.1` ns: hold is repaired to 0.1 ns above zero, a margin for the
  gap between the flow's own timing and the re-read layout.
- `CTS_CLUSTER_SIZE = 8`, `CTS_BUF_DISTANCE = 100`: the Liberty's fanout limit of 8 binds
  the tree's leaves; the root gets a buffer every 100 um.
- `MAKE_TRACKS`: 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the site's width and a
  ninth of the row height (the platform's own tracks miss the cells' grid);
  `FASTROUTE_TCL`: a 0.3 layer adjustment on Metal2 to Metal5.
- `CORE_UTILIZATION = 35`, `PLACE_DENSITY = 0.60`: a small die, sized from the
  synthesised cell area: 141.7 um square with the platform's 17.5 um ring margin (core
  10,827 um2) for the RTL as of this writing.
- `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2`: no decap cells in the fill.
- `SYNTH_HDL_FRONTEND = slang`: the RTL is SystemVerilog (packed structs, functions).

### Constraints (flow/constraint.sdc)

- `clk`: 10 ns (the macro's period), uncertainty 0.2 ns for setup and 0.05 ns for hold.
  The setup figure matters on the half-period paths below, where duty-cycle error of the
  clock counts in full.
- `set_timing_derate -early 0.95 -late 1.05`.
- The macro's pins `en`, `we`, `a`, `din`: `set_output_delay -max 0.3` and `-min -0.2`
  against clk's rising edge (the macro's setup and hold budget), with the controller
  launching on the falling edge (R7). Load: 5 fF (an sg13g2_buf_1 input, 2.3 fF, plus wire).
- `dout`: input delay 4.0 ns after clk rises (the macro's access limit), `-min 0` (dout
  holds until the next read; no credit taken for it).
- `m_*`, `bist_en`, `mode`: launched by the system on clk's falling edge, as the
  controller's own registers are, since the mission path runs through the mux straight to
  the macro's pins: `-max 2.0`, `-min 0.1` ns after the falling edge.
- `rst_n`: released on clk's rising edge, `-max 2.0`, `-min 0.1` ns; recovery and removal
  are checked at the controller's falling-edge registers.
- `bist_done`, `bist_pass`: output delay `-max 2.0`, `-min 0` against the rising edge,
  10 fF loads. Every input is driven by sg13g2_buf_4.

The macro takes clk from the same port as the controller, so the pin budgets count from
the port's edge; the controller's registers sit behind the clock tree (about 0.3 ns at
slow), which the timing includes (propagated clock).

## Figures

`rtl/inval_bist.sv` as of this writing (255 cells after synthesis, 31 flip-flops,
3,984 um2 of cells; die 141.7 um square, 4,770 um2 of cells placed, 44 % of the core),
NUM_CORES = 2:

| run | route_violations | setup_slack_ns (slow / fast) | hold_slack_ns (slow / fast) | time |
|---|---|---|---|---|
| `flow/run.sh` via `make flow` | 0 | 0.4829 (0.4829 / 0.6838) | 0.1425 (0.4085 / 0.1425) | 82 s |
| `signoff sim signoff/inval.toml bist_flow --corner tt` | 0 | 0.4829 | 0.1425 | 82 s |

Rows `bist_route`, `bist_setup_slack` and `bist_hold_slack` are met. The worst setup path
at slow is the read's miscompare: `dout[3]` (valid 4.0 ns after the rising edge) -> input
buffer -> xnor2 -> a21oi -> `mis_q[1]` at the falling edge: arrival 4.418 ns against
4.901 ns required (5.0 + 0.345 clock latency - 0.2 uncertainty - 0.244 setup). The
8-bit OR of mis_q into the fail flag runs register to register in a whole period. Worst
hold at fast: 0.14 ns on `bist_pass`'s own loop. Other paths: to the macro's pins, setup
0.60 ns at slow (bist_en -> mux -> din) and hold 4.99 ns at fast (m_a -> a).

The RTL before the miscompare was registered missed: 243 cells, 23 flip-flops, setup
-0.2095 ns (slow), the read compare from dout through 16 bits into the falling-edge
registers (notes/failures.md), hold 0.1303 ns, 0 violations, 83-92 s (4 runs, the same
figures). Three ways of registering the miscompare went through `flow/run.sh`, copies of
the RTL named by INVAL_RTL, their work folders by INVAL_FLOW_WORK (in /tmp, not kept):

| mis_q | registers | setup_slack_ns (its dout path at slow) | hold_slack_ns | die | logic after dout's buffer |
|---|---|---|---|---|---|
| one a bit | 16 | 0.4730 (0.581) | 0.1205 | 149.1 um | xnor2, nor2 |
| one a pair (as built) | 8 | 0.5073 (0.507) | 0.1439 | 143.2 um | xnor2, a21oi |
| one a group of four | 4 | 0.2231 (0.223) | 0.1333 | 135.9 um | xor2, nor4, nor2 |

All three had 0 routing violations. The pair was taken: nearly the margin of one
register a bit for half the registers; a group of four puts a NOR4 (0.33 ns at slow)
back in the half period. The built RTL writes the pair's compare as a loop, not as the
tried copy's concatenation, and synthesises to 255 cells against 269: its figures are
those of the first table. In the copy with one register a bit, the worst setup path was
bist_en -> mux -> a[2] (0.473 ns), behind a hold delay cell the flow put on bist_en.

The flow's figures and the re-read agree. Antenna checks after global and detailed
routing found 0 violations. The only other item in `report_check_types -violators` is a
min-capacitance note on the tree's dummy load cell `clkload0` (0.00 pF against
0.001 pF), which no figure counts.

## Not done

- The flow's `make lvs` fails as installed and is not run; no KLayout DRC of the GDS is run
  here (the figure is the router's DRC count).
- The controller is timed alone, with the macro's pins as budgets; the macro's own clk
  pin delay from the port is not modelled.
