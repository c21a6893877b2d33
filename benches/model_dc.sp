model_dc: the op-amp's differential DC transfer in its loop at three output common modes

* Signal loop op-amp on IOTA1 with its bias cell and an ideal common-mode hold at VCM + delta,
* as in gain_curve
* Each op-amp has a bias cell of its own, which gives its current and the input common mode VCMI.
* The storage gates rest at VCM through 100 Mohm, as after AZ with no offset.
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

* Follower
* The input is found by feedback so that the differential output follows the target. The error
* node is the input times 1000, which keeps it well above the simulator's voltage tolerance.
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
xlow vdd 0 vcm targetlow lowp lown lowerror follower delta={-0.02}
xmid vdd 0 vcm targetmid midp midn miderror follower delta=0
xhigh vdd 0 vcm targethigh highp highn higherror follower delta={0.02}

.control
set num_threads=1
save targetlow targetmid targethigh lowp lown midp midn highp highn lowerror miderror higherror
* No transient fallback for the operating point, and up to 1000 Newton steps a sweep point, as
* gain_curve needs them at tt and at ff, 1.08 V, 85 C.
optran 1 1 1 0 10u 0
option itl2=1000 gmin=1e-10
set wr_singlescale
set wr_vecnames
option numdgt=10

* Each follower is swept alone while the other two rest at zero.
dc vtargetlow -0.55 0.55 0.005
let output = v(lowp) - v(lown)
let input = 1e-3*v(lowerror)
wrdata opamp_low.txt output input

dc vtargetmid -0.55 0.55 0.005
let output = v(midp) - v(midn)
let input = 1e-3*v(miderror)
wrdata opamp_mid.txt output input

dc vtargethigh -0.55 0.55 0.005
let output = v(highp) - v(highn)
let input = 1e-3*v(higherror)
wrdata opamp_high.txt output input
echo sweeps_written = 3
.endc
.end
