gain_curve: carry step and FIRST's linearity from the op-amp's DC transfer at three output common modes

* Recirculation cancels the loop-gain error that the residue and P share. What is left at the
* major carry is the difference between the signal loop's error on the two sides of the carry,
* at +-R/2 + 2 V_off, and the reference loop's error at P = R/2, each at its own output common
* mode. With e(v) = (v_in(v) - v_in(0)) / (beta v), the relative error of the closed loop at the
* differential output v, the step is 512 |e_ref(R/2) - (e_sig(v+) + e_sig(v-)) / 2| LSB.
* FIRST is not recirculated: its input is x(v) = v + (v_in(v) - v_in(0)) / beta_first, and the
* distance of x from the line through its ends at +-0.984 of full scale bounds its INL.
.param offset=9m beta=0.28 beta_first=0.57 shift=20m
.csparam offset={offset}
.csparam beta={beta}
.csparam beta_first={beta_first}

* op-amp with an ideal common-mode hold at VCM + delta
.subckt harness VDD VSS VCM SUMP SUMN OUTP OUTN params: delta=0
xamp VDD VSS SUMP SUMN OUTP OUTN VCM ibias VSS VSS VDD ota
ireference VDD ibias 10u
ecmfb cmset VSS vol='(v(OUTP) + v(OUTN))/2 - v(VCM) - delta + v(xamp.cmreference)'
rcmfb cmset xamp.cmcontrol 10meg
rholdp VCM xamp.storep 1g
rholdn VCM xamp.storen 1g
.ends harness

* open-loop DC transfer
* The input is found by feedback so that the differential output follows vtarget; the error
* node is the input times 1000.
.subckt follower VDD VSS VCM VCMI TARGET OUTP OUTN ERROR params: delta=0
xop VDD VSS VCM sump sumn OUTP OUTN harness delta={delta}
eerror ERROR VSS vol='1e3*(v(TARGET) - v(OUTP) + v(OUTN))'
einp sump VCMI vol='0.5e-3*v(ERROR)'
einn sumn VCMI vol='-0.5e-3*v(ERROR)'
.ends follower

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 0.30
vtarget target 0 0
xlow vdd 0 vcm vcmi target lowp lown lowerror follower delta={-shift}
xmid vdd 0 vcm vcmi target midp midn miderror follower delta=0
xhigh vdd 0 vcm vcmi target highp highn higherror follower delta={shift}

.control
save target lowerror miderror higherror
dc vtarget -0.55 0.55 0.005
let v = v(target)

* input needed at each output, offset removed
meas dc low0 find v(lowerror) when v(target)=0
meas dc mid0 find v(miderror) when v(target)=0
meas dc high0 find v(higherror) when v(target)=0
let ulow = 1e-3*(v(lowerror) - low0)
let umid = 1e-3*(v(miderror) - mid0)
let uhigh = 1e-3*(v(higherror) - high0)

* levels on the two sides of the carry, for either sign of comparator offset
let up_plus = 0.25 + 2*offset
let up_minus = -0.25 + 2*offset
let down_plus = 0.25 - 2*offset
let down_minus = -0.25 - 2*offset
meas dc ulow_p find ulow when v(target)=0.25
meas dc ulow_up_plus find ulow when v(target)=$&up_plus
meas dc ulow_up_minus find ulow when v(target)=$&up_minus
meas dc ulow_down_plus find ulow when v(target)=$&down_plus
meas dc ulow_down_minus find ulow when v(target)=$&down_minus
meas dc umid_p find umid when v(target)=0.25
meas dc umid_up_plus find umid when v(target)=$&up_plus
meas dc umid_up_minus find umid when v(target)=$&up_minus
meas dc umid_down_plus find umid when v(target)=$&down_plus
meas dc umid_down_minus find umid when v(target)=$&down_minus
meas dc uhigh_p find uhigh when v(target)=0.25
meas dc uhigh_up_plus find uhigh when v(target)=$&up_plus
meas dc uhigh_up_minus find uhigh when v(target)=$&up_minus
meas dc uhigh_down_plus find uhigh when v(target)=$&down_plus
meas dc uhigh_down_minus find uhigh when v(target)=$&down_minus

* relative errors
let e_low_p = ulow_p/(beta*0.25)
let e_mid_p = umid_p/(beta*0.25)
let e_high_p = uhigh_p/(beta*0.25)
let e_low_up = (ulow_up_plus/up_plus + ulow_up_minus/up_minus)/(2*beta)
let e_mid_up = (umid_up_plus/up_plus + umid_up_minus/up_minus)/(2*beta)
let e_high_up = (uhigh_up_plus/up_plus + uhigh_up_minus/up_minus)/(2*beta)
let e_low_down = (ulow_down_plus/down_plus + ulow_down_minus/down_minus)/(2*beta)
let e_mid_down = (umid_down_plus/down_plus + umid_down_minus/down_minus)/(2*beta)
let e_high_down = (uhigh_down_plus/down_plus + uhigh_down_minus/down_minus)/(2*beta)

* steps: both loops at VCM, and the worst pairings of 20 mV
let steps = vector(6)
let steps[0] = abs(e_mid_p - e_mid_up)
let steps[1] = abs(e_mid_p - e_mid_down)
let steps[2] = abs(e_low_p - e_high_up)
let steps[3] = abs(e_low_p - e_high_down)
let steps[4] = abs(e_high_p - e_low_up)
let steps[5] = abs(e_high_p - e_low_down)
let carry_step_lsb = 512*vecmax(steps)
let carry_step_vcm_lsb = 512*vecmax(steps[0,1])

* FIRST: input against output, endpoint fit over +-0.984 of full scale
let inside = abs(v) le 0.492
let inl = vector(3)
let x = v + ulow/beta_first
meas dc x_low find x when v(target)=-0.492
meas dc x_high find x when v(target)=0.492
let inl[0] = 1024*vecmax(inside*abs(x - x_low - (x_high - x_low)*(v + 0.492)/0.984))
let x = v + umid/beta_first
meas dc x_low find x when v(target)=-0.492
meas dc x_high find x when v(target)=0.492
let inl[1] = 1024*vecmax(inside*abs(x - x_low - (x_high - x_low)*(v + 0.492)/0.984))
let x = v + uhigh/beta_first
meas dc x_low find x when v(target)=-0.492
meas dc x_high find x when v(target)=0.492
let inl[2] = 1024*vecmax(inside*abs(x - x_low - (x_high - x_low)*(v + 0.492)/0.984))
let first_inl_lsb = vecmax(inl)
print carry_step_lsb carry_step_vcm_lsb first_inl_lsb
.endc
.end
