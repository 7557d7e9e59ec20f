MAPID transistor loop: the analog core with the boost FSM through d_cosim
* benches/loop.py fills the @NAME@ fields: codes, close time, reference phase and initial state

.include @ROOT@/pll/divider.sp
.include @ROOT@/pll/controller.sp
.include @ROOT@/pll/mapid_core.sp
@PARAMS@
@IC@

xcore ref en band2 band1 band0 icp3 icp2 icp1 icp0 kp1 kp0 kd1 kd0 win1 win0
+ p3 p2 p1 p0 s vcsel2 vcsel1 vcsel0 cp_en hold boost_en
+ fbclk comp_hi vc_low vc_high clkout vctrl vddcore 0 mapid_core

* core supply, measured apart from the bench's drivers
vcore vddcore 0 {vdd}
vdrive vdrive 0 {vdd}

* loads: clock output pin and the logic's inputs
cload clkout 0 100f
cfb_logic fbclk 0 10f
ccomp_logic comp_hi 0 5f

* reference: 50 MHz, 100 ps edges through 200 ohm
@REF@
rref refsrc ref 200

* time points about each reference edge, so that the PFD and the pump see the same grid whatever the error
@GRID@

* static codes through 1 kohm
.subckt code out level=0
vcode src 0 {level}
rcode src out 1k
.ends code
xen en code level={vdd}
xb2 band2 code level={vdd*b2}
xb1 band1 code level={vdd*b1}
xb0 band0 code level={vdd*b0}
xi3 icp3 code level={vdd*i3}
xi2 icp2 code level={vdd*i2}
xi1 icp1 code level={vdd*i1}
xi0 icp0 code level={vdd*i0}
xkp1 kp1 code level={vdd*kp1}
xkp0 kp0 code level={vdd*kp0}
xkd1 kd1 code level={vdd*kd1}
xkd0 kd0 code level={vdd*kd0}
xw1 win1 code level={vdd*w1}
xw0 win0 code level={vdd*w0}
* divider code: P and S move on a falling reference edge, as the logic moves them
@DIVIDER_CODE@

* loop close: preset released, pump on, OTA filter released
@CLOSE@

* boost FSM, clocked by the reference; forced on for one cycle at the close and at an NDIV write
vrstn rstnsrc 0 pwl(0 0 1n 0 1.1n {vdd})
@FORCE@
afsm_in [ref rstnsrc forcesrc comp_hi holdsrc] [dref drstn dforce dcomp dcount] fsm_in
.model fsm_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
azero dzero fsm_zero
* boost_off: low, or high for a run of the plain loop alone
.model fsm_zero @BOOST_OFF@
afsm [dref drstn dforce dcomp dzero dcount] [dboost] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["@FSM_VVP@"]
afsm_out [dboost] [boostsrc] fsm_out
.model fsm_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
rboost boostsrc boost_en 1k

* the FSM's bridges would cut trtol to 1 and triple the time points; the analog default serves
* klu: the same time points as the sparse solver, edges within 0.03 ps, 13 % less time
.option xtrtol=7 klu

* the bench drives the transient through ngspice's pipe (save, tran, its halts, write and wrnodev): a .control
* section would not run before the first command there
.end
