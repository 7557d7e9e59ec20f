MAPID behavioural loop: ideal blocks, the controller as its equations, the boost FSM in d_cosim

* loop numbers at tt (the reference that each transistor block is swapped into)
.param vdd=1.8 fref=50e6 ndiv=22
.param icp=37u rlf=15.8k c1lf=17p c2lf={17p/20}
.param kvco=363e6 vlock=0.95 vstart=0.85 phase_err=2n
.param fota=10e6 kp=1.25 kd=2 taud=10n win=1n
.param ncycles=250
.csparam tstop={ncycles/fref}

vdd vdd 0 {vdd}

* reference, 50 MHz with 50 ps edges
vref ref 0 pulse(0 {vdd} 5n 50p 50p {0.5/fref-50p} {1/fref})

* oscillator: v(phase) counts output cycles; f = 1100 MHz at vlock
bvco 0 phase i = {ndiv*fref} + {kvco}*(v(vctrl) - {vlock})
cph phase 0 1
.ic v(phase)={-(ndiv*fref + kvco*(vstart - vlock))*(5n + phase_err)}

* divider: feedback rises each time the phase passes a multiple of N
bdiv fbclk 0 v = {vdd/2}*(1 + tanh(40*sin(2*pi*v(phase)/{ndiv})))

* phase-frequency detector: two flops with D = 1 and a 200 ps reset
abr_in [ref fbclk] [dref dfb] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
apu one pullup
.model pullup d_pullup
apd zero pulldown
.model pulldown d_pulldown
aff_up one dref zero drst dup dupb pfd_flop
aff_dn one dfb zero drst ddn ddnb pfd_flop
.model pfd_flop d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0
arst [dup ddn] drst reset_and
.model reset_and d_and rise_delay=200p fall_delay=20p
abr_out [dup ddn] [up dn] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

* charge pump into the loop filter
bcp 0 vctrl i = {icp}*(v(up) - v(dn))/{vdd}
rlf vctrl vz {rlf}
c1 vz 0 {c1lf}
c2 vctrl 0 {c2lf}
.ic v(vctrl)={vstart} v(vz)={vstart}

* controller: OTA filter of UP-DN (v(err) is the phase error in cycles)
bota 0 err i = (v(up) - v(dn))/{vdd}
rota err 0 1
cota err 0 {1/(6.283185307*fota)}

* lossy derivative R_D-C_D on a buffered copy
eerr errb 0 err 0 1
cder errb derv {taud}
rder derv 0 1

* gmP + gmD, bounded to 3 I_CP, steered by boost_en
bctl 0 vctrl i = v(boost)/{vdd}*max(-3*{icp}, min(3*{icp}, {kp*icp}*(v(err) + {kd}*v(derv))))

* window comparator: strobed T/4 after ref rises, retimed on the inverted ref
bwin outside 0 v = {vdd}*(abs(v(err)) > {win*fref})
abr_win [outside] [doutside] bridge_in
astrobe dref dstrobe strobe_delay
.model strobe_delay d_buffer rise_delay={0.25/fref} fall_delay={0.25/fref}
aff_win doutside dstrobe zero zero dsample dsampleb win_flop
.model win_flop d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0
ainv dref drefb ref_inv
.model ref_inv d_inverter rise_delay=10p fall_delay=10p
aff_ret dsample drefb zero zero dcomp dcompb win_flop

* boost FSM (logic/boost_fsm.sv through d_cosim): forced at loop close
vrst rstn 0 pwl(0 0 5n 0 5.05n {vdd})
vforce force 0 pwl(0 0 5n 0 5.05n {vdd} 25n {vdd} 25.05n 0)
abr_fsm [rstn force] [drstn dforce] bridge_in
afsm [dref drstn dforce dcomp zero zero] [dboost] boost_logic
.model boost_logic d_cosim simulation="ivlng" sim_args=["../logic/boost_fsm.vvp"]
abr_boost [dboost dcomp] [boost comp_hi] bridge_out

.control
set num_threads=1
set filetype=binary
save v(ref) v(fbclk) v(vctrl) v(boost) v(comp_hi) v(err)
tran 5p $&tstop 0 10p uic
write loop_behavioural.raw
.endc
.end
