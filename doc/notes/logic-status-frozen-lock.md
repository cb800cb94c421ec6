# logic: STATUS.locked froze at 1 with the reference stopped

Seen: while the top-level testbench was being written, before it ran. STATUS.locked was the
sequencer's lock state crossed to pclk. With ref stopped the sequencer stops too, so STATUS.locked
would have read 1 in holdover, with the gate closed and the loop held (D7).

Cause: the flag came from the ref domain alone.

Fix: STATUS.locked is cleared while the watchdog reports holdover or a missing reference, both of
which reach pclk from the fdiv domain. The `locked` output is the sequencer's lock ANDed with
`clk_en`, so it falls with the gate. The top-level testbench reads STATUS with ref stopped while
locked and finds ref_lost set and locked clear.
