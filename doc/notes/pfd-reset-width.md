# pfd: reset pulse too long with the flops' Q as outputs

Seen: the first cut (up/dn = buffered Q of the kit sg13g2_dfrbp_1, reset = AND2 + NOR2 with no added
delay) gave a coincident-edge pulse of 434 ps at tt, 616 ps ss_hot, 316 ps ff_cold: above the 150-300 ps
window before any reset delay was added. Of the 434 ps, 269 ps is the flop's own RESET_B-to-Q.
Fix 1: gate the outputs with the reset (up = qu AND rstb, one NAND2 each side), so a pulse ends when the
reset starts, not when the flop's Q finally falls. The flops' reset stays low until both Q are low.

Seen next: with inverters alone as the delay, the pulse spread 2.0:1 over corners (172/241/120 ps),
the whole 150-300 window with no margin. Cause: every gate delay moves about 1.4x (ss_hot) and 0.7x
(ff_cold). A MIM cap in the RC gave 1.84:1 (rppd and MIM both rise at wcs).
Fix 2: RC delay of rppd (4.25 kOhm) into an NMOS gate cap (1x1 um): the gate cap falls where rppd rises
(ss), so the RC part moves about 1.3:1; a NOR2_2 drives rstb. Result 219 / 273 / 174 ps (1.57:1).
