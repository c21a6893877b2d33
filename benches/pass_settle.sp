pass_settle: both loops in recirculating passes with d = +1 and d = -1 at the largest step
.include ../circuits/comparator.sp
.include ../circuits/ladder.sp

* Supplies and references
* The run starts from rest as loop_settle does, with reset_us of reset and ten periods of TRACK
* with offset storage in periods 1 to 8. From FIRST on every half period lasts 500 ns, so each
* pass reaches its final value within its own half. Up to 250 ns after its edge a pass runs as it
* would in a conversion, so its residue there is what the next set would sample.
.param vdd=1.2 reset_us=3
.param start={reset_us*1e-6}
.csparam start={reset_us*1e-6}
vdd vddsource 0 pwl(0 0 100n {vdd})
rdd vddsource vdd 0.5
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 100
ccm vcm 0 100p
vrefp refpsource 0 {vdd/2 + 0.25}
rrefp refpsource vrefp 100
crefp vrefp 0 100p
vrefn refnsource 0 {vdd/2 - 0.25}
rrefn refnsource vrefn 100
crefn vrefn 0 100p

* Inputs
* The rising pair takes FIRST at +0.065 V, d = 0 doubles it to 0.13 V, just above R/4, and its
* second pass takes d = +1 to -0.24 V, a step of 0.74 R on signal set A and reference set B. The
* falling pair takes FIRST at -0.0325 V and reaches -0.13 V after two passes with d = 0, and its
* third pass takes d = -1 to +0.24 V, the same step with the other sign on signal set B and
* reference set A. The rising pair's third pass takes d = -1, the next decision of a conversion.
vrisep risepsource 0 {vdd/2 + 0.0325}
rrisep risepsource risep 100
crisep risep 0 20p
vrisen risensource 0 {vdd/2 - 0.0325}
rrisen risensource risen 100
crisen risen 0 20p
vfallp fallpsource 0 {vdd/2 - 0.01625}
rfallp fallpsource fallp 100
cfallp fallp 0 20p
vfalln fallnsource 0 {vdd/2 + 0.01625}
rfalln fallnsource falln 100
cfalln falln 0 20p

* Clock
* 2 MHz up to FIRST, then 500 ns half periods. The switch-over falls in a low half of both.
vfast fast 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vslow slow 0 pulse(0 {vdd} {start+5u} 1n 1n 499n 1000n)
vselect select 0 pwl(0 1 {start+4.9u} 1 {start+4.901u} 0)
bclock clocksource 0 v={v(fast)*v(select) + v(slow)*(1 - v(select))}
rclock clocksource clk 50

* Modes as the sequencer drives them
vtrack tracksource 0 pwl(0 {vdd} {start+5.001u} {vdd} {start+5.002u} 0)
vaz azsource 0 pwl(0 0 {start+0.501u} 0 {start+0.502u} {vdd} {start+4.501u} {vdd} {start+4.502u} 0)
vfirst firstsource 0 pwl(0 0 {start+5.001u} 0 {start+5.002u} {vdd} {start+5.501u} {vdd} {start+5.502u} 0)
vconv convsource 0 pwl(0 0 {start+5.501u} 0 {start+5.502u} {vdd})
rtrack tracksource track 100
raz azsource az 100
rfirst firstsource first 100
rconv convsource conv 100
rzero zero 0 100

* Decisions
* Each is set 5 ns after the edge that starts its pass, while that pass's amplify phase is off.
* Rising pair: 0, +1, -1. Falling pair: 0, 0, -1.
vrisehigh risehighsource 0 pwl(0 0 {start+6.005u} 0 {start+6.006u} {vdd} {start+6.505u} {vdd}
+ {start+6.506u} 0)
vriselow riselowsource 0 pwl(0 0 {start+6.505u} 0 {start+6.506u} {vdd})
vfalllow falllowsource 0 pwl(0 0 {start+6.505u} 0 {start+6.506u} {vdd})
rrisehigh risehighsource risehigh 100
rriselow riselowsource riselow 100
rfallhigh fallhigh 0 100
rfalllow falllowsource falllow 100

* Shared cells
xladder vdd 0 vrefp vrefn zero thp thn ladder
xclock clk track first conv zero ck1 ck2 hc hce hf hfe lc lce ln lne lf lfe trk trke ctrk cpre clat vdd 0 clkgen

* Rising pair as in adc_core
* Each pair has the bias cell, the comparators and the wire loads of adc_core.
xrisebias vdd 0 ibrise ibriseref ibrisehigh ibriselow vcmirise bias
xriseamp vdd 0 ssumn ssump soutp soutn vcm ibrise az ck1 ck2 ota
xrisecore ssump ssumn soutp soutn risep risen risep risen soutp soutn routp routn soutp soutn vcm vcm vcm
+ vcmirise hc hce hf hfe lc lce trk trke risehigh riselow vdd 0 sccore
xriserefamp vdd 0 rsumn rsump routp routn vcm ibriseref az ck1 ck2 ota
xriserefcore rsump rsumn routp routn vrefp vrefn vcm vcm vcm vcm vcm vcm vcm vcm routp routn vcm vcmirise
+ ln lne lf lfe hc hce trk trke 0 0 vdd 0 sccore
xrisehigh vdd 0 soutp soutn thp thn vcmirise ibrisehigh ctrk cpre clat drisehigh comparator
xriselow vdd 0 soutn soutp thp thn vcmirise ibriselow ctrk cpre clat driselow comparator
cdrisehigh drisehigh 0 10f
cdriselow driselow 0 10f
cw1 ssump 0 10f
cw2 ssumn 0 10f
cw3 rsump 0 10f
cw4 rsumn 0 10f
cw5 soutp 0 40f
cw6 soutn 0 40f
cw7 routp 0 80f
cw8 routn 0 80f

* Falling pair as in adc_core
xfallbias vdd 0 ibfall ibfallref ibfallhigh ibfalllow vcmifall bias
xfallamp vdd 0 fsumn fsump foutp foutn vcm ibfall az ck1 ck2 ota
xfallcore fsump fsumn foutp foutn fallp falln fallp falln foutp foutn qoutp qoutn foutp foutn vcm vcm vcm
+ vcmifall hc hce hf hfe lc lce trk trke fallhigh falllow vdd 0 sccore
xfallrefamp vdd 0 qsumn qsump qoutp qoutn vcm ibfallref az ck1 ck2 ota
xfallrefcore qsump qsumn qoutp qoutn vrefp vrefn vcm vcm vcm vcm vcm vcm vcm vcm qoutp qoutn vcm vcmifall
+ ln lne lf lfe hc hce trk trke 0 0 vdd 0 sccore
xfallhigh vdd 0 foutp foutn thp thn vcmifall ibfallhigh ctrk cpre clat dfallhigh comparator
xfalllow vdd 0 foutn foutp thp thn vcmifall ibfalllow ctrk cpre clat dfalllow comparator
cdfallhigh dfallhigh 0 10f
cdfalllow dfalllow 0 10f
cw9 fsump 0 10f
cw10 fsumn 0 10f
cw11 qsump 0 10f
cw12 qsumn 0 10f
cw13 foutp 0 40f
cw14 foutn 0 40f
cw15 qoutp 0 80f
cw16 qoutn 0 80f

* Observed quantities
brise rise 0 v={v(soutp) - v(soutn)}
briseref riseref 0 v={v(routp) - v(routn)}
bfall fall 0 v={v(foutp) - v(foutn)}
bfallref fallref 0 v={v(qoutp) - v(qoutn)}

* The step is held to 0.4 ns for the clock generator's delay lines. At 0.5 ns, as in loop_settle,
* the tt run stopped with 'timestep too small' about 20 ns after a clock edge, and with 100 pF on
* the supply the ff_cold run did. The run ends with the third pass, after the largest steps.
.option method=gear klu
.save v(rise) v(riseref) v(fall) v(fallref) v(lc) v(hc) v(vdd)
.tran 5n {start+7u-0.2n} 0 0.4n uic

.control
run

* Passes
* Pass k starts at the clock edge start + 5 us + k 500 ns, in a low half for odd k and in the
* high half for k = 2. Its residue is read 230 ns after its amplify phase starts, or 0.5 ns before
* the ordinary edge 250 ns after its own if that comes first, where the next set samples it in a
* conversion. Its final value is read 490 ns after its edge.
meas tran supply find v(vdd) at=$&start
let vdd_half = supply/2
let lsb = 1/1024
let rise_error = vector(3)
let rise_ref_error = vector(3)
let fall_error = vector(3)
let fall_ref_error = vector(3)
let rise_final = vector(3)
let fall_final = vector(3)
let settle = vector(3)
let pass = 0
while pass < 3
  let edge = start + 5.5e-6 + pass*0.5e-6
  if pass = 0 or pass = 2
    meas tran phase_start when v(lc)=$&vdd_half rise=1 from=$&edge
  else
    meas tran phase_start when v(hc)=$&vdd_half rise=1 from=$&edge
  end
  let read_at = phase_start + 230e-9
  if read_at > edge + 249.5e-9
    let read_at = edge + 249.5e-9
  end
  let final_at = edge + 490e-9
  meas tran rise_short find v(rise) at=$&read_at
  meas tran rise_long find v(rise) at=$&final_at
  meas tran riseref_short find v(riseref) at=$&read_at
  meas tran riseref_long find v(riseref) at=$&final_at
  meas tran fall_short find v(fall) at=$&read_at
  meas tran fall_long find v(fall) at=$&final_at
  meas tran fallref_short find v(fallref) at=$&read_at
  meas tran fallref_long find v(fallref) at=$&final_at
  let rise_error[pass] = (rise_short - rise_long) / lsb
  let rise_ref_error[pass] = (riseref_short - riseref_long) / lsb
  let fall_error[pass] = (fall_short - fall_long) / lsb
  let fall_ref_error[pass] = (fallref_short - fallref_long) / lsb
  let rise_final[pass] = 1000 * rise_long
  let fall_final[pass] = 1000 * fall_long
  let settle[pass] = 1e9 * (read_at - phase_start)
  let pass = pass + 1
end

* Figures
* Passes 2 and 3 carry the largest steps, of the rising and the falling pair.
let sig_worst = vector(2)
let sig_worst[0] = vecmax(abs(rise_error))
let sig_worst[1] = vecmax(abs(fall_error))
let ref_worst = vector(2)
let ref_worst[0] = vecmax(abs(rise_ref_error))
let ref_worst[1] = vecmax(abs(fall_ref_error))
let sig_pass_err_lsb = vecmax(sig_worst)
let ref_pass_err_lsb = vecmax(ref_worst)
let pass_settle_ns = vecmin(settle)
let rise_before_mv = rise_final[0]
let rise_after_mv = rise_final[1]
let fall_before_mv = fall_final[1]
let fall_after_mv = fall_final[2]
let rise_pass1_lsb = rise_error[0]
let fall_pass1_lsb = fall_error[0]
let rise_ref_pass1_lsb = rise_ref_error[0]
let fall_ref_pass1_lsb = fall_ref_error[0]
let rise_pass2_lsb = rise_error[1]
let fall_pass2_lsb = fall_error[1]
let rise_ref_pass2_lsb = rise_ref_error[1]
let fall_ref_pass2_lsb = fall_ref_error[1]
let rise_pass3_lsb = rise_error[2]
let fall_pass3_lsb = fall_error[2]
let rise_ref_pass3_lsb = rise_ref_error[2]
let fall_ref_pass3_lsb = fall_ref_error[2]
print sig_pass_err_lsb ref_pass_err_lsb pass_settle_ns
print rise_before_mv rise_after_mv fall_before_mv fall_after_mv
print rise_pass1_lsb rise_pass2_lsb rise_pass3_lsb
print fall_pass1_lsb fall_pass2_lsb fall_pass3_lsb
print rise_ref_pass1_lsb rise_ref_pass2_lsb rise_ref_pass3_lsb
print fall_ref_pass1_lsb fall_ref_pass2_lsb fall_ref_pass3_lsb
.endc
.end
