# d2s: en = 0 clearing the second retiming flip-flop at any phase gave runts

Seen: with en wired straight to RESET_B of both sg13g2_dfrbp_1 (as first specified), a sweep
of en's falling edge over one 960 MHz period (tt; 25 ps, then 1 ps, then 0.1 ps steps) found a
window about 0.5 ps wide, just before a rise of the gate clock, where ck carried pulses of
2.9 to 19 % of the period and clk_out0 pulses down to 0.9 %. Outside it every pulse was
>= 47 %. The gate bench's two en edges at random phases cannot see a window this narrow
(about 5e-4 of the period per en = 0 event).

Cause: the reset makes q2 fall asynchronously. If it falls just as the lgcp's latch closes
(clkg rising), the latch output falls while CLK rises, and the AND inside the ICG passes part
of a pulse.

Fix: the second flip-flop is cleared by rb2 = en | !clkg (sg13g2_nand2b_1): only while clkg
is high, when the latch is closed, so q2 falls at the same point of the cycle as a clocked
change. The first flip-flop is still cleared by en at once. The gate closes before the next
pulse when en falls in the high phase, one pulse later when it falls in the low phase. The same
sweep (25 ps over a period, 1 ps and 0.1 ps at the new boundary) then gave >= 49.2 % at
clk_out0 and >= 48.5 % at ck everywhere.
