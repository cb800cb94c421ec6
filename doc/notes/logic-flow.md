# logic: rr_ctrl through the OpenROAD flow

`rr_ctrl` is placed and routed by the stock OpenROAD flow (ORFS, platform ihp-sg13g2) from
`flow/run.sh`, which `make flow` and the `flow` bench run. The script runs the flow into
`build/flow`, times the routed block at each corner alone in OpenSTA, and runs the kit's KLayout DRC
and LVS decks on the routed GDS. `benches/flow.py` reads the reports and prints the figures of the
rows `flow_setup`, `flow_hold`, `flow_drc` and `flow_lvs`. A failed step, or a report that is missing
or can't be read, ends the bench with an error.

## Flow

Yosys reads the SystemVerilog through read_slang, which ORFS selects with `SYNTH_HDL_FRONTEND =
slang` (`rtl/` is the include folder for `rr_timing.svh`). No converted netlist is kept. The flow
repairs both Liberty corners (`CORNERS = slow fast`) with 50 ps of hold margin.

| setting | value | reason |
|---|---|---|
| core utilisation | 45 % | |
| placement density | 0.52 | spreads the cells over the core |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 µm | Liberty's fanout limit of 8 binds the clock tree |
| tracks (`flow/tracks.tcl`) | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | the cells' grid |
| global routing adjustment (`flow/fastroute.tcl`) | 0.3 | |
| fill cells | `sg13g2_fill_1`, `sg13g2_fill_2` | decap cells can break M1.b |
| `NUM_CORES` | 2 | |

## Clocks and constraints

The constraints are in `flow/rr_ctrl.sdc`. The three clocks are asynchronous to one another, because
every crossing goes through `rr_sync`, `rr_sync_fall`, a Gray count or data held until its
acknowledge has crossed back. Every cell and net is derated by 5 % (early 0.95, late 1.05), and each
clock has 50 ps of setup uncertainty.

| clock | period | source of the figure |
|---|---|---|
| `ref_clk` | 15.625 ns | the 64 MHz reference |
| `pclk` | 5.0 ns | 200 MHz, the fastest bus clock that the logic bench drives |
| `fdiv`, fast corner and the flow | 1.7 ns | the divider counts to 4695 MHz at ff_cold (1.2 times the ring's highest frequency), 587 MHz at N = 8 |
| `fdiv`, slow corner | 3.5 ns | the same at ss_hot, 2237 MHz, 280 MHz at N = 8 |

The slow Liberty (1.08 V, 125 °C) goes with the slow ring, so the slow corner is timed at the
divider's top at ss_hot. The flow holds both corners in one session and repairs both to 1.7 ns. Its
own estimate of fdiv's shortest period with both corners loaded is 2.16 ns, so the block does not
run the fdiv domain at 587 MHz at the slow Liberty corner.

| ports | constraint |
|---|---|
| `psel`, `penable`, `pwrite`, `paddr`, `pwdata` | input delay 1.5 ns (30 % of pclk) max, 0.1 ns min |
| `prdata`, `pready`, `irq` | output delay 1.5 ns max, 0 min |
| `near_lo`, `near_hi` | 0.5 ns after ref's fall, where the comparators are latched |
| `p` | 3/8 of fdiv's period after its fall, less 0.1 ns |
| `en`, `hold`, `band`, `clk_en`, `locked` | one period of each clock that launches them |
| `presetn` | false path: asserted asynchronously, released by each domain's `rr_reset` |

`p` is launched at fdiv's fall. The first divider cell that reads it afterwards is cell 3, two input
cycles before fdiv's rise (`div-ratio-timing.md`), and with fdiv high for three of N = 8 input cycles
that read comes 3/8 of a period after the fall. The 0.1 ns for the wire and the cell's setup is an
estimate.

## Sign-off timing, DRC and LVS

Each corner is loaded alone in its own OpenSTA session (`flow/sta.tcl`), with its Liberty, an
extraction of the routed layout by the platform's OpenRCX rules and the committed SDC with every
clock propagated. The platform has one set of rules, so wires are scaled by 1.1 at the slow corner
and by 0.9 at the fast one. The worst setup slack (recovery included) and the worst hold slack
(removal included) are taken over both corners. `check_setup` must find nothing.

DRC runs the kit's main rule set (`run_drc.py --run_mode=deep`). Two parts of the deck are left
out. The density rules (AFil.g, M1.j to M5.j, TM1.c, TM2.c) are global minimum densities over the
whole die after the chip's fill, and a block of 0.12 mm² without fill breaks all eight. The extra
rules (`sg13g2_maximal`) took 649 s on this block, longer than the flow itself, so the bench leaves
them out as well. They were run once, on the layout of the 35 % floorplan below, and found nothing.

LVS runs the kit's deck (`run_lvs.py --run_mode=deep`) against the routed block's netlist, written
by OpenROAD's `write_cdl` with the kit's standard-cell CDL (`flow/cdl.tcl`). `benches/flow.py` counts
the unmatched nets, pins, devices and subcircuits in the cross-reference of the LVS database.

## Results

The figures are from `signoff sim signoff/rollingrate.toml flow --corner tt` at commit 7f62b2b
(routed layout, OpenSTA on its own extraction). The bench took 670.5 s on two cores
(18.0 CPU-minutes).

| figure | slow | fast | row |
|---|---|---|---|
| setup slack, worst (ns) | 0.1951 | 0.0585 | `flow_setup`: 0.0585 |
| hold slack, worst (ns) | 0.0757 | 0.0694 | `flow_hold`: 0.0694 |
| setup slack of pclk, ref_clk, fdiv (ns) | 0.2030, 7.1976, 0.1951 | 1.2479, 7.4236, 0.0585 | |
| recovery and removal slack (ns) | 1.0811, 0.5828 | 0.5482, 0.2235 | |
| DRC markers, main rules | 0 | | `flow_drc`: 0 |
| LVS errors | 0 | | `flow_lvs`: 0 |

The worst setup path is `p` to the divider at the fast corner's 587 MHz. The worst pclk path is the
read from `paddr` through the register mux to `prdata`, which has 2 ns between the bus's 1.5 ns on
either side. At the slow corner it has 0.20 ns left, so the bus is rated at 200 MHz.

| area | value |
|---|---|
| die | 343.7 µm × 343.7 µm, 118,116 µm² |
| core | 94,352 µm² |
| cells, fill aside | 48,862 µm², 2606 instances, 51.8 % of the core |

Yosys mapped 2475 cells, 469 of them flip-flops (`sg13g2_dfrbpq_1`), in 42,877 µm². The flow took
8.1 minutes of the bench, 5.6 of them in detailed routing and 1.1 in global routing, and DRC
(2.9 minutes) and LVS (1.2 minutes) then ran side by side. `doc/plots/logic_layout.png` shows the routed block (Metal1 to TopMetal2),
drawn by `benches/plot_flow_layout.py` from that run's GDS, as `make flow` does.

## Traps

- The flow's `make lvs` fails as installed, and its target for `6_final.cdl` reruns the whole flow
  from the floorplan when the SDC is newer than the results. The netlist is written in a session of
  its own (`flow/cdl.tcl`).
- `run_drc.py` starts KLayout with as many threads as the machine has cores, whatever `--mp` says. The
  thread count follows `--density_thr`, so the script gives `--density_thr=1`.
- Before routing, with fdiv at 1.7 ns and ideal clocks, the reset of the fdiv domain (released at
  fdiv's rise by `rr_reset`) missed the recovery time of `rr_hop`'s falling-edge flops, which have
  half a period, by 0.77 ns at the slow corner (fanout 72 on one flop). The flow's repair buffered
  the net.
- At 35 % utilisation and a placement density of 0.5, the cells gathered in two thirds of the core
  and the die was 148,233 µm² (setup 0.0885 ns, hold 0.0717 ns, 644 s, `signoff sim` at 550c3e6).
  Detailed routing started with about 800 violations at 35 % and at 45 % alike, and took 5 to 6
  minutes in both, so the smaller die was kept.
- A first constraint on `p` took it to fdiv's rise with 0.2 ns outside. At 1.7 ns that left
  0.65 ns for the tree's 0.45 ns latency, the clock-to-output and the output buffer, and missed by
  0.34 ns at the slow corner after the tree was built. The constraint now follows the divider's
  read edges and each corner's own fdiv period.
