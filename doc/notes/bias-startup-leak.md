# bias: the start-up injector conducted in regulation at the slow end

Seen: at vctrl = 0.60 V (tt) vbn regulated at 0.42 V and the sense node sx rose to 0.71 V, so the
injector (NMOS from vdd to vbn, gate sx) conducted and pulled rep 4.2 % below vctrl.

Cause: the sense NMOS (2u/0.13u, gate vbn) was too weak against its pull-up (0.5u/4u PMOS) once
vbn came within 20-50 mV of its threshold.

Fix: pull-up 0.3u/8u (under 1 uA), sense 4u/0.13u: sx stays below 0.1 V for vbn >= 0.4 V, and
the injector only acts while vbn is below about 0.3 V (start-up from en = 1).
