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

* op-amp with its bias cell and an ideal common-mode hold at VCM + delta
* Each op-amp has a bias cell of its own, which gives its current and the input common mode VCMI.
.subckt harness VDD VSS VCM VCMI SUMP SUMN OUTP OUTN params: delta=0
xbias VDD VSS ibias spare1 spare2 spare3 VCMI bias
xamp VDD VSS SUMP SUMN OUTP OUTN VCM ibias VSS VSS VDD ota
ecmfb cmset VSS vol='(v(OUTP) + v(OUTN))/2 - v(VCM) - delta + v(xamp.cmreference)'
rcmfb cmset xamp.cmcontrol 10meg
rholdp VCM xamp.storep 100meg
rholdn VCM xamp.storen 100meg
.ends harness

* Every node takes 10 Gohm to ground, as in ota_storage. With 1 Tohm and a storage-switch NMOS
* of 8u, in one finger or two, the DC sweeps found no operating point at some corners. The storage gates rest
* through 100 Mohm, so the 10 Gohm moves them by 1%.
.option rshunt=1e10

* open-loop DC transfer
* The input is found by feedback so that the differential output follows vtarget; the error
* node is the input times 1000.
.subckt follower VDD VSS VCM TARGET OUTP OUTN ERROR params: delta=0
xop VDD VSS VCM vcmi sump sumn OUTP OUTN harness delta={delta}
eerror ERROR VSS vol='1e3*(v(TARGET) - v(OUTP) + v(OUTN))'
einp sump vcmi vol='0.5e-3*v(ERROR)'
einn sumn vcmi vol='-0.5e-3*v(ERROR)'
.ends follower

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vtargetlow targetlow 0 0
vtargetmid targetmid 0 0
vtargethigh targethigh 0 0
xlow vdd 0 vcm targetlow lowp lown lowerror follower delta={-shift}
xmid vdd 0 vcm targetmid midp midn miderror follower delta=0
xhigh vdd 0 vcm targethigh highp highn higherror follower delta={shift}

.control
save targetlow targetmid targethigh lowerror miderror higherror
* ngspice falls back on a transient from rest where Newton, gmin and source stepping fail, and
* takes that state as the operating point. The fallback is turned off, so the bias cells must
* start in the DC solution itself, and a point that does not converge voids the run.
optran 1 1 1 0 10u 0
option itl2=1000 gmin=1e-10

* levels on the two sides of the carry, for either sign of comparator offset
let up_plus = 0.25 + 2*offset
let up_minus = -0.25 + 2*offset
let down_plus = 0.25 - 2*offset
let down_minus = -0.25 - 2*offset

* Each follower is swept alone while the other two rest at zero, and a point may take up to 1000
* Newton iterations from the one before (50 by default). Near zero at tt the solver otherwise
* loses a point and restarts from scratch, which it used to finish only in a transient. At ff,
* 1.08 V, 85 C it needs a junction conductance of 1e-10 S (gmin) as well, which moves first_inl by
* up to 0.003 LSB and carry_step by under 0.001 LSB at the four corners.
* For each: the input needed at each output with the offset removed, the relative errors at the
* carry levels, and FIRST's input against its output with its endpoint fit over +-0.984 of full
* scale.

* low common mode
dc vtargetlow -0.55 0.55 0.005
let v = v(targetlow)
meas dc zero find v(lowerror) when v(targetlow)=0
let u = 1e-3*(v(lowerror) - zero)
meas dc u_p find u when v(targetlow)=0.25
meas dc u_up_plus find u when v(targetlow)=$&up_plus
meas dc u_up_minus find u when v(targetlow)=$&up_minus
meas dc u_down_plus find u when v(targetlow)=$&down_plus
meas dc u_down_minus find u when v(targetlow)=$&down_minus
let e_p = u_p/(beta*0.25)
let e_up = (u_up_plus/up_plus + u_up_minus/up_minus)/(2*beta)
let e_down = (u_down_plus/down_plus + u_down_minus/down_minus)/(2*beta)
let x = v + u/beta_first
meas dc x_low find x when v(targetlow)=-0.492
meas dc x_high find x when v(targetlow)=0.492
let inside = abs(v) le 0.492
let inl = 1024*vecmax(inside*abs(x - x_low - (x_high - x_low)*(v + 0.492)/0.984))
set e_low_p = "$&e_p"
set e_low_up = "$&e_up"
set e_low_down = "$&e_down"
set inl_low = "$&inl"

* mid common mode
dc vtargetmid -0.55 0.55 0.005
let v = v(targetmid)
meas dc zero find v(miderror) when v(targetmid)=0
let u = 1e-3*(v(miderror) - zero)
meas dc u_p find u when v(targetmid)=0.25
meas dc u_up_plus find u when v(targetmid)=$&up_plus
meas dc u_up_minus find u when v(targetmid)=$&up_minus
meas dc u_down_plus find u when v(targetmid)=$&down_plus
meas dc u_down_minus find u when v(targetmid)=$&down_minus
let e_p = u_p/(beta*0.25)
let e_up = (u_up_plus/up_plus + u_up_minus/up_minus)/(2*beta)
let e_down = (u_down_plus/down_plus + u_down_minus/down_minus)/(2*beta)
let x = v + u/beta_first
meas dc x_low find x when v(targetmid)=-0.492
meas dc x_high find x when v(targetmid)=0.492
let inside = abs(v) le 0.492
let inl = 1024*vecmax(inside*abs(x - x_low - (x_high - x_low)*(v + 0.492)/0.984))
set e_mid_p = "$&e_p"
set e_mid_up = "$&e_up"
set e_mid_down = "$&e_down"
set inl_mid = "$&inl"

* high common mode
dc vtargethigh -0.55 0.55 0.005
let v = v(targethigh)
meas dc zero find v(higherror) when v(targethigh)=0
let u = 1e-3*(v(higherror) - zero)
meas dc u_p find u when v(targethigh)=0.25
meas dc u_up_plus find u when v(targethigh)=$&up_plus
meas dc u_up_minus find u when v(targethigh)=$&up_minus
meas dc u_down_plus find u when v(targethigh)=$&down_plus
meas dc u_down_minus find u when v(targethigh)=$&down_minus
let e_p = u_p/(beta*0.25)
let e_up = (u_up_plus/up_plus + u_up_minus/up_minus)/(2*beta)
let e_down = (u_down_plus/down_plus + u_down_minus/down_minus)/(2*beta)
let x = v + u/beta_first
meas dc x_low find x when v(targethigh)=-0.492
meas dc x_high find x when v(targethigh)=0.492
let inside = abs(v) le 0.492
let inl = 1024*vecmax(inside*abs(x - x_low - (x_high - x_low)*(v + 0.492)/0.984))
set e_high_p = "$&e_p"
set e_high_up = "$&e_up"
set e_high_down = "$&e_down"
set inl_high = "$&inl"

* steps: both loops at VCM, and the worst pairings of 20 mV
let steps = vector(6)
let steps[0] = abs(($e_mid_p) - ($e_mid_up))
let steps[1] = abs(($e_mid_p) - ($e_mid_down))
let steps[2] = abs(($e_low_p) - ($e_high_up))
let steps[3] = abs(($e_low_p) - ($e_high_down))
let steps[4] = abs(($e_high_p) - ($e_low_up))
let steps[5] = abs(($e_high_p) - ($e_low_down))
let carry_step_lsb = 512*vecmax(steps)
let carry_step_vcm_lsb = 512*vecmax(steps[0,1])
let inls = vector(3)
let inls[0] = $inl_low
let inls[1] = $inl_mid
let inls[2] = $inl_high
let first_inl_lsb = vecmax(inls)
print carry_step_lsb carry_step_vcm_lsb first_inl_lsb
.endc
.end
