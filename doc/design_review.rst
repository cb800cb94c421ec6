Design review table
===================

The plan was reviewed before any circuit was drawn (findings D1 to D15), cases were worked through
the plan a second time by reading (S1 to S4), and the revised plan was reviewed again after the
first transistor loop (R1 to R12) and after the jitter redesign and the logic (V1 to V9). N1 was
found while V3 and V8 were repaired, C1 to C4 at the corner crossings (``doc/crossings.md``), F1 and F2 by the firmware bench,
and Q1 by reading the documents against the runs.
P1 to P7 come from the review of the plan after the brief: P3 and P4 belong to the drawn leaves and
the macro, P2 and P7 to the gain calibration, and P1, P5 and P6 to the tracking mode. Each finding is listed with its failing case, its severity, the
fix or the reason for none, the test or run that covers it, and its state. A state names the run
that showed it. Open items carry their key in ``signoff/pending``.

Severity is *high* where a binding row or the loop's function fails, *medium* where a row's margin
or a mode change is at risk, and *low* where only the record or the run time is affected.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - D1
     - A window defined by the pump current staying within 10 % of mid-window caps a band's span
       near 1.16:1, so eight bands can't cover 512 to 960 MHz with 10 % overlap.
     - high
     - The window is where up and dn match within 10 % and the replica holds the swing within
       5 %, declared once in ``analog/window.spice``.
     - ``pump`` bench (match and swing at vwlo and vwhi), ``osc`` bench (swing)
     - met: over 30 seeds at tt up/dn match ≤ 8.5 % and swing ≤ 0.76 % at both window ends on the extraction of the pump, the pfd and the vco's bias generator (pump bench, CI run of efd7768); swing ≤ 0.37 % over 18 conditions of 8 bands (osc bench, schematic, CI run of a7faa78)
   * - D2
     - Range and overlap at ss_hot against ff_cold, with an extracted ring at 0.45 to 0.8 of its
       schematic, need about 7:1 in all.
     - high
     - Each band spans at least 1.35:1 across the window, the schematic carries wire loads, and the
       band plan is re-centred after extraction.
     - ``osc`` rows range_low, range_high, band_overlap at 18 conditions a corner
     - met on the extraction at 18 conditions a corner without re-centring the bands: range_low 366.6 MHz, range_high 1654.6 MHz, overlap ≥ 46.8 % (osc bench, CI run of efd7768 with every leaf drawn; schematic: 425.7 MHz, 1795.0 MHz, ≥ 49.1 %); the extracted ring runs at 0.87 to 0.95 of the schematic with its wire loads in bands 0 and 7 (vco bench, ``signoff run signoff/vco.toml``, doc/notes/vco-layout.md)
   * - D3
     - With hold = 1 only the filter was held, so the PFD kept pumping 5 to 40 uA into the preset
       and biased band search.
     - high
     - ``hold`` is ORed into both PFD resets.
     - ``hold`` bench, own row ``hold_drift`` (at most 5 mV)
     - met: drift ≤ 0.104 mV at three corners (hold bench, CI run)
   * - D4
     - A band table built at -40 °C pushes vctrl out of the window when the tile warms to 125 °C,
       and loss of lock could hang.
     - high
     - ``win`` comparators flag vctrl near a window end and the sequencer re-runs band search.
     - ``win`` bench (rows ``win_lo_threshold``, ``win_hi_threshold``, ``win_power``, ``win_kick``); cocotb drift run (table from tt -40 °C parameters, loop on tt 125 °C)
     - logic bench (cocotb around the model): the table built on the -40 °C ring, the loop warmed to 125 °C, N = 8 keeps band 1 and lock with vctrl from 0.61 to 0.79 of the window; the tt ring drifts 14 to 18 % at vpre, not 25 %, so no relock was needed and that branch is not exercised by drift (``logic-D4-drift``); ``win`` met: near_lo sets 40.4 to 46.8 mV above vwlo and near_hi 34.5 to 43.0 mV below vwhi, at least 34 mV short of the model's lock points, 5.9 to 14.0 µW, at most 0.08 fC on vctrl an edge (win bench, ``signoff sim`` at three corners)
   * - D5
     - A pump current switched with the band code multiplies the loop gain by the band ratio.
     - high
     - Icp is a fixed fraction of I(Vbn) and ``cp`` has no band port.
     - ``model`` bench: bandwidth and peaking at every N and corner
     - met: bandwidth spread over N = 8..15 at most 1.20:1 within a corner; rows met at three corners (model bench, CI run)
   * - D6
     - Band search, band hops and en = 0 put unlocked or chattering clocks on clk_out.
     - high
     - Glitch-free gate in ``d2s`` with its enable retimed on the converter's own clock.
     - ``gate`` bench, own row ``gate_pulse`` (at least 45 %); search and hops with the logic
     - clk_en and en toggling: met, ≥ 48.8 % (gate bench, CI run); band search, calibration and hops: met, shortest gated pulse 48.1 % of the higher ratio's period (logic bench, cocotb around the model; the gate taken as clk_en retimed by two output cycles, whole pulses)
   * - D7
     - A stopped reference froze all error state on ref flip-flops, and a dead ring walked band
       search to band 7.
     - high
     - Bus on its own pclk with sticky flags, a watchdog on fdiv, a count floor in band search.
     - row ``logic_refstop``, cocotb cases for STATUS with ref stopped and a dead ring
     - met: the reference stopped during band search ends in cal_err (``logic_refstop`` = 1), STATUS is read with ref stopped, a dead ring ends search at the count floor (logic bench, cocotb around the model; also ``rr_ctrl_tb``)
   * - D8
     - The lock detector sampled at the coincident edge and gave false loss of lock; a watchdog
       sampling a ref toggle aliases at fdiv = fref/2.
     - medium
     - Capture on ref's falling edge, tolerance of one count over several windows, a Gray ref-edge
       counter in the watchdog.
     - cocotb with fdiv within 300 ps of ref over 10,000 cycles, watchdog at fref/2 and fref/4
     - met: fdiv within ±300 ps of ref over 10,000 cycles with no false loss of lock, the watchdog silent at fref/2 and fref/4 (logic bench around the model, and ``rr_lock_tb``, ``rr_watchdog_tb``)
   * - D9
     - A continuous-time bandwidth misses the pump's sampling lag, so 1.8 dB printed can be 3 dB.
     - medium
     - Bandwidth and peaking are read from the edge-by-edge model by small phase modulation of ref.
     - ``model`` bench, rows bw_low, bw_high, peaking (with the s-domain cross-check printed)
     - met: bw 1.99 to 4.44 MHz and peaking ≤ 1.96 dB from modulation; the s-domain cross-check reads 1.95 to 4.17 MHz and ≤ 1.94 dB (model bench, CI run)
   * - D10
     - Kvco taken as 0.7 GHz/V gave 8 to 12 MHz bandwidth at every N.
     - high
     - The loop is designed from the measured oscillator gain.
     - ``model`` bench fits the gain at each lock point
     - met: bw_low 1.99 MHz (ss_hot), bw_high 4.44 MHz (ff_cold), peaking 1.96 dB (ss_hot) from the gain measured at each lock point (model bench, CI run)
   * - D11
     - A pump that conducts between pulses turns 1 % imbalance into 156 ps of static offset.
     - high
     - Between pulses the currents are steered to a dump node held at vctrl.
     - row ``pump_offset`` (30 seeds), row ``static_phase``
     - met: pump_offset ≤ 85.4 ps over 30 seeds with the pfd driving the pump; static_phase ≤ 57.2 ps at three corners (pump and loop benches, CI run)
   * - D12
     - At ff_cold the top band at the fast window end runs far above 960 MHz, and a divider that
       fails there reads low counts during band search.
     - high
     - Divider and converter rated to 1.2 times the ring's highest frequency at each corner.
     - ``divck`` bench, own row ``div_count``
     - met: 0 miscounts at 3175 / 2237 / 4695 MHz (tt / ss_hot / ff_cold; divck bench, CI run, with the lean 2/3 cells); the divider alone counts at 3.7 / 2.7 / 5.4 GHz (``make div-margin``, 2026-12-21)
   * - D13
     - A 2 mV ripple budget gives -26 dBc and 33 ps TIE.
     - medium
     - Kvco times the ripple at most 2 MHz, C2 of C1/20 to C1/10.
     - rows ``spur`` and ``tie``; the loop bench prints the ripple
     - met: spur ≤ −71.0 dBc, TIE ≤ 5.7 ps, ripple ≤ 0.53 mV at three corners on the extraction of every leaf (loop bench, CI run of efd7768)
   * - D14
     - Pump, R and bias noise flow all the time, 5 to 12 ps together against the 3 ps budgeted.
     - high
     - Budget per source, bias amplifier noise bounded.
     - ``jitter`` bench with each source's share
     - met for the row: shares at ss_hot ring 6.91, R 4.07, bias 2.37, pump 0.57 ps, total 8.38 ps on the extraction (jitter bench, CI run of efd7768, estimate); the ring is above the 6 ps of this budget (``ring-jitter-share``), R within its 5 ps
   * - D15
     - The locked transistor loop needs about 0.5 M steps a corner, within 20 minutes only at
       2.4 ms a step.
     - medium
     - Step cost measured first; lock shortened only by the preset, never by the step.
     - the loop bench prints steps, seconds and step cost; ``.ci/run`` prints the sign-off's
       CPU-minutes and wall time
     - met in time: the full acquisition at tt took 1456 s (92,568 steps at 15.7 ms) and the two runs 1216 s and 1146 s at ss_hot and ff_cold, each within the specification's 30 minutes a corner, on every leaf's extraction (CI run of efd7768); the cost of a step is still above 2.4 ms. Before: 23.3 ms a step and 38 min at tt on the schematic (CI run of 819b513)
   * - S1
     - A near-edge flag restarts band search forever when no better band exists.
     - medium
     - ``rr_seq`` acts on near-edge only after a settled lock; the same band found again keeps lock.
     - cocotb near-edge case with no better band
     - met: one search, the same band, near_edge set and no restart over 20 µs (logic bench; the case scales every band by 2.52, since the tt ring never locks near a window end)
   * - S2
     - Holdover after reference loss clocks the tile above its set frequency.
     - high
     - The watchdog closes the output gate from the fdiv domain before it asserts hold.
     - cocotb ref stop while locked
     - met: with the reference stopped while locked the gate closes 195 ns and hold rises 255 ns after the last reference edge, and the loop relocks when it returns (logic bench); planted fault ``logic_hold_with_gate`` (hold at the trip, with the gate) is caught by ``logic_failures``
   * - S3
     - The clock-gate enable has no controlled phase to ck and makes runt pulses.
     - high
     - ``d2s`` retimes clk_en through two flip-flops on its own clock before the kit's ICG.
     - ``gate`` bench, own row ``gate_pulse``
     - fixed: shortest gated pulse ≥ 48.8 % at three corners with the TSPC retiming flip-flops (gate bench, CI run)
   * - S4
     - Firmware confirms lock at a new ratio from the old ratio's status.
     - medium
     - A RATIO write sets hop_busy and clears locked in the pclk domain in the same cycle.
     - ``firmware`` bench: at each lock the firmware confirms, the model's output over the last lock window within the lock detector's tolerance (3.1 %) of N·fref; logic bench ``ratio_write``
     - met: 24 confirmations, every ratio from 8 to 15 among them, at most 0.115 % from N·fref (firmware bench, ``signoff sim`` at tt on 96a5498); the firmware also reads RATIO back at each confirmation; logic: a STATUS read right after a RATIO write shows locked clear and hop_busy set (logic bench, ``rr_ctrl_tb``)
   * - R1
     - With fn 0.94 MHz and the bias generator's 24 nV/√Hz white and 77 nV/√Hz at 1 MHz, the bias
       alone gives about 36 ps rms against the 12 ps row.
     - high
     - Jitter bench before layout; bias generator to at most 8 nV/√Hz white and 20 nV/√Hz at
       1 MHz within 3 mW; fn as high as the bandwidth row allows.
     - ``jitter`` bench at three corners with each source's share; ``bias_noise`` bench
     - met for the row: jitter 5.8 / 8.4 / 3.5 ps at tt / ss_hot / ff_cold on the extraction (jitter bench, CI run of efd7768, estimate); bias white noise 9.77 nV/√Hz at ss_hot against 8 on the extraction (bias_noise bench, ``signoff sim`` at 2dc576b) (``bias-noise``), ring share over its 4 ps (``ring-jitter-share``)
   * - R2
     - At 16.4 to 17.7 ms a step the sign-off comes to about 390 CPU-minutes with the benches
       still to come, so CI on a 2-core machine passes its 120 minutes.
     - high
     - Whole sign-off within 200 CPU-minutes and 45 minutes on 8 cores; step cost halved; every
       run only as long as its figures need.
     - ``.ci/run`` prints the sign-off's CPU-minutes; the loop bench prints its step cost
     - met in wall time, missed in CPU-minutes after five recorded attempts: the sign-off took 272.9 CPU-minutes and 44.8 min on 8 cores with every leaf's extraction in every bench that holds it, and ``.ci/run`` 47.9 min (CI run of efd7768); 229.9 and 37.1 with the vco's extraction alone (CI run of 2dc576b); before it 367.0 and 53.9 in the CI run of a7faa78 and 345.4 and 58.3 in that of ceb9c92 (doc/notes/run-time-budget.md); ``R2-signoff-budget``
   * - R3
     - The loop and pump benches were driven by ideal 10 ps and 30 ps pulses that the macro never
       sees.
     - medium
     - The reference reaches ``ref`` through kit inverters from a source with real impedance and
       100 ps edges; the pump is driven by the ``pfd``; the loop splits static phase.
     - ``loop``, ``pump``, ``divck``, ``gate``, ``hold`` benches
     - done: ``ref`` through 100 Ω and kit inverters in the loop, hold, divck and gate benches, the pump driven by the ``pfd``; the loop splits its static phase into the pump's up/dn width skew (at most 4.3 ps) and the PFD's input skew (up to 42 ps) (loop bench, CI run)
   * - R4
     - The datasheet and the pending list cited figures from decks outside the project.
     - low
     - Every figure from a committed bench, named by its run.
     - reading of ``doc/datasheet.md`` and ``README.md``
     - done for this state: README and datasheet figures name the CI run or a named bench run
   * - R5
     - The project carried its own lock row where the specification asks for rows at typical
       alone and at every corner, and for the logic's reset test.
     - low
     - Rows ``lock_typical``, ``lock_corners`` and ``logic_reset`` come from the lock; the own row
       is dropped.
     - ``signoff run`` compares the lock
     - done: the project's limits equal the lock; ``logic_reset`` met, no output unknown after reset (logic bench, ``signoff sim`` at tt)
   * - R6
     - The review table and documents were not where the specification names them.
     - low
     - Documents in ``doc/``, this table in ``doc/design_review.rst``.
     - this file
     - done
   * - R7
     - No planted circuit fault could move a model row, and a model reading R and C from netlist
       text would miss a drawn slip.
     - medium
     - The model measures every block by simulation; a circuit fault moves a model row.
     - ``[[fault]]`` ``lf_c1_at_c2_size`` with fails = spec:peaking
     - done: ``lf_c1_small`` (C1 drawn at C2's size) fails peaking with 18.1 to 18.9 dB at the three corners (CI run); the model measures R, C1 and C2 by an AC run of ``lf``
   * - R8
     - Files opened with summaries of their steps, and documents cited work by the tool that did it.
     - low
     - Headers trimmed, comments mostly short labels, documents cite committed runs.
     - reading at the next review
     - done for the files of this state; the osc, pump, bias_noise, gate and win decks open with
       their title line, their figures unchanged at tt (osc, pump and bias_noise rerun from both
       versions); the older notes were not all re-read
   * - R9
     - The filter resistor's share, sqrt(kT·N·Kvco/Icp)/f0 whatever R is, is 5 to 8 ps with Icp at
       most 10 uA.
     - high
     - Icp 20 to 30 uA, C1 and C2 scaled up and R down to keep fn and zeta.
     - ``jitter`` bench, share ``rj_r_ps`` at most 4 ps at every corner
     - partly met: Icp 27.0 µA at the tt lock point (17.9 to 51.8 µA over corners), R 1.93 kΩ, C1 140 pF, C2 7.29 pF, MIM 97,600 µm²; resistor share 2.9 / 4.1 / 1.7 ps on the extraction, over 4 at ss_hot (jitter bench, CI run of efd7768, estimate); the jitter row is met; ``R9-resistor-share``
   * - R10
     - Ten reference cycles on transistors started in lock cannot give the loop rows: the divider
       has no reset and a 0.3 % frequency error still leaves 79 ps after 0.5 us.
     - medium
     - Where the two-run provision is used, at least 1 us of settling and 20 judged cycles from a
       preset start, void unless the first three fdiv periods equal N.
     - the loop bench prints its first fdiv periods, start phase, first correction and settling, and
       is void unless the periods equal N and the correction opposes the phase
       (``tests/test_loop_two_run.py``)
     - done: at ss_hot and ff_cold the model's settling run (band 5 / 1, settled 1.48 / 0.97 µs after release), then the transistor loop started in lock with fdiv 250 ps ahead, first fdiv periods 15, 15, 15, vctrl +0.33 / +1.10 mV at the first comparison, locked, TIE 3.3 / 2.8 ps, static phase 62.5 / 29.4 ps (loop bench, CI run); the full acquisition stays at tt (``lock_typical``)
   * - R11
     - The divider samples its three ratio bits at three different edges, so a ratio launched at
       fdiv's rise gives a wrong-way first period on 6 of 14 adjacent hops.
     - high
     - The ratio is launched at fdiv's falling edge; the model's divider samples each bit where the
       cells do.
     - ``divhop`` bench, own row ``div_hops`` (every adjacent change launched at fdiv's fall by kit flip-flops, d2s and divider at 960 MHz); ``make div-hops-rise``; hop rows from the model
     - done: no wrong-way period at tt, ss_hot and ff_cold, every change reads old, new, new (divhop bench, ``signoff sim``); launched at fdiv's rise, the six wrong-way periods that the read edges predict (9 to 10 counts 8, 11 to 12 counts 10, 13 to 14 counts 12, 14 to 13 counts 15, 12 to 11 counts 13, 10 to 9 counts 11) at three corners (``make div-hops-rise``); the model's divider gives the same periods for all 14 changes at both edges, and ``rr_hop`` launches p at fdiv's fall (``rr_hop_tb``)
   * - R12
     - The agreement's ratio step 14 to 15 crosses a band at tt, so it is a relock, not a ratio step.
     - medium
     - The step runs in N = 15's band at every corner.
     - ``agree`` bench prints the band it ran in, and its transistor deck's fdiv periods must count
       14 up to the step and 15 from it
     - done: the step ran in band 3 / 5 / 1 at tt / ss_hot / ff_cold, N = 15's band, and every fdiv
       period counted 14 before it and 15 from it; agree_phase 3.6 / 5.0 / 2.5 %, agree_freq
       2.6 / 3.0 / 2.0 % (agree bench, CI run of ceb9c92)
   * - V1
     - RATIO's request was a bare toggle and RATIO was not held while it crossed. Two writes back to
       back at 50 MHz pclk left hop_busy clear through both hops, and at 200 MHz two writes inside
       one reference period could leave p at 15 while RATIO read 13 and STATUS showed locked.
     - high
     - RATIO is a request with an acknowledge. A written ratio waits in pclk until none is in
       flight, the sequencer keeps a taken ratio open until lock at it, and hop_busy is set while a
       ratio is pending, in flight or open.
     - logic bench cases ``ratio_pairs`` (pclk 50 MHz), ``ratio_pairs_fast`` (200 MHz), each at
       eight phases against ref, and ``ratio_during_hop``; ``rr_ctrl_tb``
     - done: every case passes, failures 0 (logic bench at tt, ``signoff sim``). On the RTL of
       cb3db74 all three fail: hop_busy clear before lock at the last ratio at every phase, and at
       200 MHz phase 0 locked with p = 4 while RATIO read 3
   * - V2
     - After a calibration N = 15's band was read from the ref-side copy of the table before the
       new entry arrived, so with a valid older entry the loop locked in the old band.
     - medium
     - ``rr_table`` hands the sequencer a search's own result until the ref-side copy holds it.
     - logic bench case ``stale_entry`` (a valid stale entry for N = 15, then calibrate)
     - done: locks in the new entry's band 3 (logic bench at tt). On cb3db74 it locked in the stale
       band 4
   * - V3
     - CTRL.en = 0 passed only through the ref-clocked sequencer, so with ref stopped the macro
       stayed on. A calibrate or relock written together with en could be dropped.
     - medium
     - CTRL.en gates the ``en`` and ``hold`` pins from pclk as well. En = 1 waits until the
       sequencer has gone off, and commands wait until it is on and has echoed the last toggle.
     - logic bench case ``en_ref_stopped`` (en = 0 with ref stopped, then calibrate written with en)
     - done: the en pin falls with ref stopped and the calibration runs (logic bench at tt). On
       cb3db74 the en pin stayed high. The calibrate check alone passes on cb3db74 as well, because
       Icarus resolves every bit of one synchroniser in the same cycle, so that drop is covered by
       reading only
   * - V4
     - A reference gap of 8 to 255 fdiv edges during band search inflated a trial's count, and a
       wrong band was stored as valid with no flag.
     - medium
     - The watchdog reports a gap during search after 8 fdiv edges. ``rr_band`` restarts the trial
       in the same band and STATUS.ref_lost is set.
     - logic bench case ``ref_gap_search`` (a 100-edge gap in a trial at N = 15); ``rr_band_tb``,
       ``rr_watchdog_tb``
     - done: band 3 stored with ref_lost set (logic bench at tt). On cb3db74 band 1 was stored with
       no flag
   * - V5
     - A hop's load was issued once. If the divider's previous launch was still unacknowledged, it
       was dropped and the hop confirmed lock at the old ratio.
     - medium
     - A load that meets a launch in flight waits in ``rr_hop`` and goes out after the acknowledge.
     - logic bench case ``fdiv_stall_hop``; ``rr_hop_tb``
     - done: locks at N = 14 (logic bench at tt). On cb3db74 it locked at 13 with RATIO at 14
   * - V6
     - ``ref`` drove the PFD's dynamic flop directly, which sets near 0.35 to 0.4 V, and ``fdiv``
       drove the pin and the PFD from one small pair, so the lock point followed the source's edge
       and the logic's load. With 3.0/2.1 ns ref edges and 100 fF on fdiv the static phase at the
       pin moved from 41.6 to −128 ps at tt.
     - high
     - ``ref`` enters through a kit-cell input stage (``sg13g2_nor2_1`` with tied inputs, then
       ``sg13g2_inv_2``) that feeds the PFD and ``win``. A plain ``sg13g2_buf_2`` was tried first and
       moved the lock point by 145 ps between 1 and 3 ns edges, because its delay grows with the
       input slope, while the nor's low switching point offsets that lag
       (``doc/notes/ref-input-stage.md``). The divider's output drives the PFD through an
       ``sg13g2_dlygate4sd2_1`` and the pin through an ``sg13g2_buf_8``. The datasheet rates ref
       edges up to 1 ns (10 to 90 %) and an fdiv load up to 100 fF.
     - ``loop`` bench with 1 ns ref edges and 100 fF on fdiv at three corners (benches/loop/macro.sp,
       shared by the agree deck); ``make ref-edge-loop`` (the tt loop with 3 ns edges);
       ``make ref-edge``
     - done: every loop row met with the rated pins, static phase 64.9 / 80.3 / 44.4 ps at tt /
       ss_hot / ff_cold (loop bench, ``signoff sim`` at 8f49028); with 3 ns edges the tt loop gives
       71.7 ps against 64.9 (``make ref-edge-loop``)
   * - V7
     - With en = 0 the ring stops and ``clkg`` rests on mismatch. Resting low, the gate's flop was
       never cleared, so at the first en rise a ``clkg`` high phase reached clk_out with clk_en = 0.
     - high
     - ``d2s`` delays en (about 120 to 190 ns at its fall) and, once the delayed en has fallen,
       clears the gate's flop in either phase of ``clkg``. The converter rests with ``clkg`` low.
     - ``gate`` bench power-up case: four power-ups after a stopped ring, the gate's flop and
       ``clkg`` forced to each state; own row ``gate_power_up`` (no pulse while the gate must be
       closed) and ``gate_pulse`` (the shorter pulse of both cases)
     - done: no early pulse at three corners, shortest pulse 47.53 / 48.59 / 46.34 % at tt /
       ss_hot / ff_cold (gate bench, ``signoff sim`` at 7be0c04). The d2s of cb3db74 lets one pulse
       through at tt
   * - V8
     - en = 0 was not a power-down. The converter's threshold replica and first inverters, the
       ladder (75 µA) and the comparators' tails drew about 0.25 to 0.4 mW a tile.
     - medium
     - The delayed en pulls the converter's bias to vdd and foots its threshold replica and its
       cross-coupled pair. The ladder has a footer driven by a new ``en`` port of ``lf``, and with it
       off the taps rest at vdd, which turns off the comparators' tails. The ladder then settles
       again after en, which the search's wait of N1 covers.
     - ``standby`` bench: own row ``standby_power`` at most 10 µW at tt, ``standby_power_corners``
       printed at every corner. ``release`` bench: ``release_count`` (the first count's error from
       vctrl's distance to vpre, at most 0.5 fdiv edge), its counts held equal to
       ``rtl/rr_timing.svh`` by ``tests/test_release_timing.py``
     - met at ss_hot on the merged circuit: 4.96 µW with ref running (the ref input stage of V6
       switches in standby), release_count 0.09 edge with vctrl 0.86 mV from vpre when the first
       count starts, 432 cycles after en (standby bench, ``signoff sim`` at 9f61751); before N1's
       wait the first count came 112 cycles after en and missed by 10.19 edges at ss_hot
   * - V9
     - The bias generator's jitter share rests on how the ring's gain splits between vbn and vbp,
       and the jitter bench printed the combined gain without checking it.
     - medium
     - The bench prints k_vbn, k_vbp and the generator's gains dvbn/dvctrl and dvbp/dvctrl, and
       checks their sum through the generator against Kvco. The ring's gains come from steps either
       side of the lock point, because a single step up read k_vbn a third high.
     - ``jitter`` bench at three corners, own row ``gain_split`` at most 5 %
     - met: 0.33 / 0.10 / 0.24 % at tt / ss_hot / ff_cold, k_vbn 1.22 / 0.71 / 1.42 GHz/V, k_vbp
       −2.93 / −3.11 / −2.33 GHz/V (jitter bench, ``signoff sim``, estimate)
   * - N1
     - A band search counted on a vctrl still returning to vpre. The hold network's time constant
       is 0.9 to 1.2 µs and the first window opened about 0.8 µs after hold, with vctrl 44.5 mV
       from vpre after a relock from a window end and 38.6 mV after a start from 0 V at tt, where a
       quarter count is about 2 mV.
     - medium
     - ``rr_seq`` sets a search's first band only after hold or en has held vctrl at vpre for 384
       reference cycles (6 µs, 5.1 time constants at ss_hot). A search takes 10.4 to 11.9 µs from
       hold, a relock 14.1 µs to lock.
     - logic bench cases ``relock_window_ends`` and ``discharged_start`` (vctrl within a quarter
       count of vpre at the first window, the model's band stored, lock)
     - met at tt: 0.16 mV at the first window and every band the model's (logic bench,
       ``signoff sim``); both cases fail on the RTL before the change (44.4 and 38.5 mV). ss_hot and
       ff_cold from the model alone (``doc/notes/logic-search-preset.md``)
   * - C1
     - At ff_hot_low (ff, 1.14 V, 125 °C) and ss_hot_high (ss, 1.26 V, 125 °C) the divck bench found no
       operating point, because with the ring's outputs held by ``.ic`` the divider's TSPC nodes had
       only a 1e10 shunt to ground, so div_count was not measured there.
     - low
     - ``.option rshunt=1e8`` in the divck deck (``doc/notes/crossings-divck-operating-point.md``);
       the ring's highest frequency at the sign-off corners is unchanged.
     - ``make crossings``, divck bench
     - done: every ratio counted at the five crossings (``make crossings`` at d4cf79b)
   * - C2
     - With d2s's standby footers (V8) the osc bench found no operating point at ss, 1.14 V, −40 °C,
       a condition of the sign-off's own osc runs at ss_hot as well.
     - medium
     - A shunt on every node of the osc deck. With 1e9 (``make crossings`` at d4cf79b: range rows
       met at the five crossings) one transient at tt, 1.14 V, 27 °C stalled in the CI run of b5595b3
       and voided the range rows, so the deck carries 3e8 (``doc/notes/osc-d2s-footer-op.md``). The
       lasting fix is a DC path for d2s's bias diode.
     - ``make crossings``, osc bench at three corners
     - partly done: with 3e8 every range row met at the 18 conditions of tt, ss_hot and ff_cold and at
       ss_cold (osc bench, ``signoff sim`` at d366fab's deck), and in the CI runs of b5595b3 to
       a7faa78. On the extraction the same tt, 1.14 V, 27 °C run stalled again in a whole sign-off
       (2026-12-22): the deck started ckp at 1.2 V, above the 1.14 V supply. It now starts at vdd
       (``doc/notes/osc-extraction-start.md``), and every range row is met at the 18 conditions (CI
       run of 2dc576b). The other four crossings ran with 1e9
   * - C3
     - At ss_hot_bcs the gate bench's power-up case named a slice one point longer than its burst, and
       the ngspice warning voided the run.
     - low
     - Both ends of each burst are rounded to whole points and its length is read from the slice
       (``doc/notes/gate-burst-slice.md``).
     - ``make crossings``, gate bench
     - done: gate_pulse and gate_power_up met at the five crossings (``make crossings`` at d4cf79b),
       the figures at tt unchanged
   * - C4
     - With every leaf extracted, at ss_cold (ss, 1.14 V, −40 °C) the divider and d2s miscount every
       ratio at 1.2 times the ring's top (2041.8 MHz), the gated clock's shortest pulse in the gate
       bench's toggling case at 960 MHz is 33.3 % of the period, and the pump bench finds no
       operating point. On the schematic, before d2s's converter was redesigned, every row was met
       there.
     - high
     - not made: the cause is not analysed yet. The d2s drawn before its area was brought within
       budget (dd46d83) gives a 34.8 % pulse there too (gate bench at ss_cold on that extraction,
       ``signoff sim``, 2026-12-23), so the redraw is not the cause. The short pulse ends at 134.9 ns,
       4 ns after en returns from a 5.3 ns low inside an open burst (en falls at 125.6 ns, clk_en
       rose at 128.9 ns while en was low), so it is the converter's or the gate's wake-up after a
       short en low at ss_cold, not the gate's toggling (the same bench with the time of its
       shortest pulse printed, ``signoff sim`` at 3d193e7, not committed).
     - ``make crossings``, divck, gate and pump benches at ss_cold
     - open: missed at ss_cold, met at the other four crossings and at the sign-off corners
       (``make crossings`` at 35aa549, ``doc/crossings.md``); ``crossing-ss_cold-d2s``,
       ``crossing-ss_cold-pump``
   * - F1
     - CTRL.calibrate and CTRL.relock set nothing in STATUS at the write. A read right after the write
       showed the old lock with cal_busy clear, and after a relock had been taken STATUS read neither
       locked nor cal_busy while the gate closed and while the loop acquired after its search.
     - medium
     - ``rr_regs`` sets cal_busy and clears locked at the write's edge and holds the bit until the
       command's toggle has been echoed and the sequencer's open level, kept from the take to lock or
       error, has fallen. The watchdog's search error ends it with ref stopped
       (``doc/notes/logic-command-status.md``).
     - logic bench cases ``command_status`` (pclk 50 MHz) and ``command_status_fast`` (200 MHz),
       calibrate and relock at eight phases against ref with STATUS read back to back; ``rr_ctrl_tb``
     - done: every read shows cal_busy set and locked clear until the command's lock (logic bench at
       tt, ``signoff sim`` at ad1f987). On the RTL of 8fdf9f6 both fail: the first read showed the old
       lock (0x01), and at 50 MHz after two writes back to back 0x00
   * - F2
     - With no reference at power-up no STATUS flag was ever set and ``irq`` stayed low, since the
       macro stays off and the watchdog counts fdiv edges.
     - medium
     - A pclk counter, restarted by every change of a beat from ref (125 ns a level), sets
       STATUS.ref_lost at 64 cycles with CTRL.en = 1, and ``irq`` follows a cycle later. The count
       holds for pclk from 50 to 200 MHz (``doc/notes/logic-ref-absent.md``).
     - logic bench cases ``ref_absent_start`` (pclk 50 MHz) and ``ref_absent_start_fast``
       (200 MHz); firmware bench ``ref_absent_start``
     - done: ``irq`` 65 pclk cycles after the CTRL.en write at both rates, and no flag 20 µs after
       lock once the reference runs (logic bench at tt, ``signoff sim`` at ad1f987). On the RTL of
       8fdf9f6 no ``irq`` came within 260 cycles
   * - P1
     - A ``track`` write while locked moves a share of C1 and C2 between the rails, so vctrl steps by
       more than the window.
     - high
     - ``track`` changes like a band: gate closed, filter held, code switched under hold.
     - logic and gate benches of the tracking mode
     - open: belongs to the tracking mode, not built
   * - P2
     - Counting the ring at two presets measures Kvco, but the gain's spread lies in Icp.
     - high
     - Measure Icp·Kvco/(C1 + C2) with the pump ramping vctrl and fdiv blocked at the PFD.
     - model bench: bandwidth at every N and corner with the code in place
     - open, not built: a model study (``model/gain_study.py``) finds that a code held on the ramp's
       slope leaves ±24.7 % with a continuous code and ±43.1 % with four, because the bandwidth
       follows Icp·R·Kvco and R·(C1 + C2) moves by −19 to +23 % over the corners; a code held on the
       step through R, Icp·R·Kvco, leaves ±0.3 % continuous and ±13.3 % with four codes
       (``doc/notes/gain-calibration-measure.md``)
   * - P3
     - ``lf``'s hold cannot settle vctrl to vpre within 1 µs: τ is about 0.86 µs.
     - medium
     - The row is vctrl within 1 mV of vpre 384 reference cycles after hold rises, from either window
       end.
     - ``lf``'s own row on its extraction at three corners (``signoff/lf.toml``)
     - closed: lf_hold 0.039 / 0.180 / 0.012 mV at tt / ss_hot / ff_cold on the drawn filter's
       extraction (``signoff run signoff/lf.toml``, CI run of b6afaef)
   * - P4
     - The macro's area budget is spent before the top is drawn, and one macro's MIM is about
       100,600 µm² against the kit's recommended 174,800 µm² a chip (MIM.gR).
     - medium
     - A budget of 170,000 µm² from the parts; the datasheet states the MIM against MIM.gR; a
       calibrated gain allows C1 near 80 pF.
     - ``signoff/pll_top.toml`` prints the macro's area; the datasheet's MIM line
     - closed: the macro is 166,500 µm² of 170,000 and holds 100,564 µm² of MIM, 57.5 % of MIM.gR's
       recommendation for a chip (``signoff run signoff/pll_top.toml``, CI run of b6afaef;
       ``layout/mim_area.py``); the datasheet states what a macro in every tile means
   * - P5
     - The kit's cells slow by 2.0 to 2.3 %/% of VDD near each corner's supply, not 1 %/%.
     - low
     - The tracking share set from a measured chain of kit cells.
     - tracking rows against that chain
     - open: belongs to the tracking mode, not built
   * - P6
     - Tracking makes droops longer than about 2/ωn worse, by about 17 % overshoot.
     - low
     - Droop rows at 10 ns, 2/ωn and 3 µs.
     - tracking bench at three droop lengths
     - open: belongs to the tracking mode, not built
   * - P7
     - The calibration's preset moves take 4 to 5 µs, so a 48-cycle settle leaves half the move.
     - low
     - The ramp, its counts and the settling go into the logic's timing table.
     - logic bench: search and calibration times printed
     - open: belongs to the gain calibration, not built
   * - Q1
     - Documents claimed standby power without its node shunt, static phase with the wrong sign, and
       loop rows on the macro's own extraction.
     - medium
     - Corrected; standby pending.
     - standby deck with its shunt changed, not committed
     - open: ``standby-leakage``, ``static-phase-at-pfd``
