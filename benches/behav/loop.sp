rollingrate behavioural reference loop: ideal PFD, pump, R+C1||C2 filter, measured ring curve, divide by 15
* Runs alone, with no kit: cd benches/behav && ngspice -b loop.sp > run.log
* then: python3 ../loop_post.py . ; python3 step_bw.py .
* It writes loop.dat (the same columns as the transistor bench benches/loop.sp) for benches/loop_post.py,
* then repeats the lock with a reference phase step of Tref/8 and writes step.dat for step_bw.py
* (closed-loop bandwidth and peaking from the step's per-cycle phase response).
*
* Polarity (architecture): lower vctrl = higher frequency; an up pulse (ref leads) sinks Icp from vctrl.
* The filter is returned to VDD: C1 (via R) and C2 from vctrl to vdd.

.param vdd=1.2
.param fref=64e6 tref={1/fref} ndiv=15
* control window (copy of analog/window.spice, so the deck runs with no other file)
.param kwlo=0.2 kwhi=0.45
.param vpre={(kwlo+kwhi)/2*vdd}
* loop values: pump current at vpre, series R, C1, C2, PFD reset delay
.param icp=24u rlf=1.95k c1=140p c2=7.24p trst=200p
* loop-gain scale for the spread check (0.7 and 1.4 span the 2:1 spread of Icp*d ln f/dV)
.param kl=1
* ring: band 2 of the ring's first cut at tt (osc bench: 1345 / 861 / 435 MHz at
* vwlo / vpre / vwhi), ln f quadratic in x = vctrl - vpre: f(vpre) = 861 MHz, 960 MHz at x = -30 mV
* where d ln f/dV = -3.44 /V. The pump follows the ring's tail current (79 uA at vpre, 138 at vwlo,
* 35 at vwhi), a fixed fraction of it: icp*exp(ib1*x + ib2*x^2).
.param lnf0={ln(861e6)} fb1=-3.763 fb2=-5.267 ib1=-4.573 ib2=-5.69
* hold released at trel; phase step of the second run at tstep
.param trel=100n tstep=2.5u phstep={tref/8}
* run lengths: 3.2 us (run 1) and 6 us (run 2), in the .control lines

Vvdd vdd 0 {vdd}

* --- reference: two ideal 64 MHz pulse trains, the second delayed by phstep; the first run uses ra only
Vra ra 0 pulse(0 {vdd} {tref/4} 10p 10p {tref/2-10p} {tref})
Vrb rb 0 pulse(0 {vdd} {tref/4+phstep} 10p 10p {tref/2-10p} {tref})
Vsel sel 0 dc 0
* switch from ra to rb at tstep, where both are low (tstep is a multiple of tref; ra rises at tref/4)
Bref ref 0 V = (v(sel) > 0.5 && time > {tstep}) ? v(rb) : v(ra)

* --- hold: 1 until trel (vctrl tied to vpre, PFD reset)
Vhold hold 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)

* --- ideal tri-state PFD: two D flip-flops with D = 1, reset = (up AND dn) after trst, OR hold
aadc [ref fdiv hold] [ref_d fdiv_d hold_d] adc1
.model adc1 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
aone one_d dsrc1
.model dsrc1 d_pullup(load=0)
azer zero_d dsrc0
.model dsrc0 d_pulldown(load=0)
aup one_d ref_d zero_d rst_d up_d upb_d dff1
adn one_d fdiv_d zero_d rst_d dn_d dnb_d dff1
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
aand [up_d dn_d] both_d and1
.model and1 d_and(rise_delay={trst} fall_delay=1e-12)
aor [both_d hold_d] rst_d or1
.model or1 d_or(rise_delay=1e-12 fall_delay=1e-12)
adac [up_d dn_d] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* --- ideal pump: up sinks icp from vctrl, dn sources icp from vdd
Bup vctrl 0 I = {kl*icp}*exp({ib1}*(v(vctrl)-{vpre}) + {ib2}*(v(vctrl)-{vpre})^2)*v(up)
Bdn vdd vctrl I = {kl*icp}*exp({ib1}*(v(vctrl)-{vpre}) + {ib2}*(v(vctrl)-{vpre})^2)*v(dn)

* --- filter: R + C1 and C2, both returned to vdd; hold ties vctrl to vpre (1 kOhm)
Rlf vctrl nz {rlf}
C1 nz vdd {c1}
C2 vctrl vdd {c2}
Vpre vpre 0 {vpre}
Shold vctrl vpre hold 0 swhold
.model swhold sw(vt={vdd/2} vh=0 ron=1k roff=1e12)

* --- ring as a phase integrator: v(ph) counts output cycles; clk_out0 rises where v(ph) is an integer
Bf 0 ph I = exp({lnf0} + {fb1}*(v(vctrl)-{vpre}) + {fb2}*(v(vctrl)-{vpre})^2)
Cph ph 0 1
Bck clk_out0 0 V = {vdd/2}*(1 + tanh(12*sin(2*pi*v(ph))))
* --- divide by nfref: a phase count; fdiv rises where v(ph) is a multiple of nfref
Bdiv fdiv 0 V = {vdd/2}*(1 + tanh(150*sin(2*pi*v(ph)/{nfref})))
.param nfref={ndiv}

.ic v(vctrl)={vpre} v(nz)={vpre} v(ph)=0.25

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* run 1: lock from vpre, 20+ reference cycles after lock; >= 200 steps an output cycle (tmax 5 ps)
tran 5p 3.2u 0 5p
let clk_out0 = v(clk_out0)
let ref = v(ref)
let fdiv = v(fdiv)
let vctrl = v(vctrl)
let hold = v(hold)
let up = v(up)
let dn = v(dn)
let isup = -i(vvdd)
wrdata loop.dat clk_out0 ref fdiv vctrl hold up dn isup
let steps1 = length(time)
set steps1 = "$&steps1"
rusage all
* run 2: the same lock, then a reference phase step of tref/8 at tstep
alter vsel dc=1
tran 5p 6u 0 5p
let ref = v(ref)
let fdiv = v(fdiv)
let vctrl = v(vctrl)
let hold = v(hold)
wrdata step.dat ref fdiv vctrl hold
let steps_total = $steps1 + length(time)
echo "steps_total = $&steps_total"
rusage all
.endc
.end
