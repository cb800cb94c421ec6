# win: near_lo set 74 mV inside the window at ss_hot

Seen: with the amplifier pair's bulk on its source (4/0.5 um pair, 0.3/8 um tail, 1/2 and 2/2 um
mirror, 1:2 in both flags, register first-stage PMOS 0.3/1 um), the win bench at ss_hot with that
netlist in place of `analog/win.spice` (benches/win.sp at 9a8f1ab) read lo_threshold_mv = 73.8
against the row's 60, while near_hi set at 46.0 mV and power was 1.8 uW.

Cause: near_lo's pair sits at vwlo, about 0.23 V. With the bulk on the source, a probe transient of
the variant at ss_hot showed the source node near 0.5 V, and the amplifier's output can rise no
higher. The register's first stage needed nearly all of that to flip, so the output only crossed
once the input was far past the pair's balance.

Fix: the pair's bulk is on vdd, so the body effect lifts its source (a longer first-stage PMOS in
the register, 0.3/1 um against 0.3/0.13, lowers that stage's threshold and is kept, but had not been
enough on its own). near_lo now sets 46.8 mV above vwlo at ss_hot and 40.4 to 46.8 mV over corners
with the final sizes (win bench, schematic, at 9a8f1ab).
