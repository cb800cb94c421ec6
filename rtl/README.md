# rr_ctrl — the logic of rollingrate (not built yet)

This folder will hold the SystemVerilog control logic of the PLL (`rr_ctrl` and its parts, see the
architecture: `rr_regs`, `rr_seq`, `rr_lock`, `rr_band`, `rr_table`, `rr_hop`, `rr_watchdog`, and
the `win` comparators beside the macro). Nothing here is built yet; `signoff/pending` lists it.
These rules bind the design when it is written; each comes from a review case (`doc/design_review.rst`).

- **Near-edge is status after a settled lock (S1).** `rr_seq` acts on `near_lo`/`near_hi` only once
  lock has settled. If the band search then returns the band it is already in, the loop stays locked
  there, STATUS.near_edge reports the condition, and no new search starts until lock is lost. A tile
  whose ratio sits 1 % from a window end keeps its clock.
- **Holdover closes the gate first (S2).** When `rr_watchdog` (fdiv domain) trips while locked, it
  first drops the output clock gate's enable from the fdiv domain (d2s retimes it on ckd), and only
  then asserts hold (vctrl to vpre). The gate reopens only after a new lock. `rr_seq`, clocked by the
  stopped reference, cannot do this itself.
- **A ratio write invalidates lock at once (S4).** A RATIO write sets STATUS.hop_busy and clears
  STATUS.locked in the pclk domain in the same cycle; both are restored only after fresh lock windows
  at the new ratio have passed in the ref domain and crossed back. The firmware bench checks the
  model's output frequency at each lock confirmation.
- **The clock gate's enable is retimed in the macro (S3, built).** `clk_en` leaves the logic from any
  domain; `d2s` passes it through two flip-flops on its own clock, cleared by `en = 0`, before the kit's
  clock-gating cell.
- **Ignore the first two fdiv edges after en (from the divider's design).** The TSPC divider has no
  reset; from any power-up state it counts N correctly within two divided cycles, so the first one or
  two fdiv periods after `en` can be short.
