# logic: a hop's load dropped while a launch was in flight (V5)

Seen: in the logic bench's `fdiv_stall_hop` case on the RTL of cb3db74, a band hop from N = 10 to 13
was launched with the fdiv pin held, and a same-band write of 14 was taken while it was held. When
fdiv ran again STATUS read 0x00, hop_busy clear, before lock at 14.

Cause: `rr_hop` took a load only when no launch was in flight and dropped it otherwise. The
sequencer issued the hop's load once, so the hop went on at 13 once the earlier launch was
acknowledged.

Fix: a load that meets a launch in flight waits in `rr_hop` and goes out after the acknowledge, and
`busy` covers it, so the sequencer's hop lasts until the new ratio is launched. At dcee3c2 the loop
locked at 14 with `p` and RATIO at 14 (`fdiv_stall_hop`, logic bench at tt).
