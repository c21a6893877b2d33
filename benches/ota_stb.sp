ota_stb: loop gain of the op-amp in the signal and reference loops' amplify networks

* The differential loops are measured by Middlebrook's double injection at the op-amp outputs, one
* instance with a differential series voltage and a twin with a differential current, each closed
* at DC. The CMFB loop is wholly inside the cell, so it is measured by Blackman's impedance
* relation at the outputs: a twin with the CMFB control node held to AC ground through 1 F gives the
* open-loop common-mode impedance, and T = Z(open) / Z(closed) - 1. Holding that node also grounds
* the 100 fF sense capacitors, under 5% of the output load, which moves the phase by about a degree.

* op-amp with its operating-point paths
* AZ is low as in conversion and CK2 high. The storage gates get DC only through 1 Gohm, which
* sits well below 1 kHz with the capacitors on them, so they rest on the output they held (AZ
* closed at DC only). The CMFB control node rests where the switched capacitors settle, through
* 10 Mohm (a pole near 40 kHz): through 1 Gohm the refresh switches' junction leakage at 85 C
* would move the common mode by tens of millivolts, which the real refresh cancels every period.
.subckt harness VDD VSS VCM CK2 SUMP SUMN OUTP OUTN HOLDP HOLDN
xamp VDD VSS SUMP SUMN OUTP OUTN VCM ibias VSS VSS CK2 ota
ireference VDD ibias 10u
ecmfb cmset VSS vol='(v(OUTP) + v(OUTN))/2 - v(VCM) + v(xamp.cmreference)'
rcmfb cmset xamp.cmcontrol 10meg
rholdp HOLDP xamp.storep 1g
rholdn HOLDN xamp.storen 1g
.ends harness

* summing node, one side
* Ca and Cb have their bottom plates at VCM through the switches. The summing node reaches VCMI
* through 1 Gohm, a pole near 90 Hz.
.subckt summing SUM OUT VCM VCMI VSS
xca SUM bottoma cap_cmim w=18.26u l=18.26u
rca bottoma VCM 500
xcb SUM bottomb cap_cmim w=18.26u l=18.26u
rcb bottomb VCM 500
xcf SUM OUT cap_cmim w=18.26u l=18.26u
cparasitic SUM VSS 50f
rdc SUM VCMI 1g
.ends summing

* signal loop output load, one side
.subckt signal_load OUT VCMI VSS
rsample OUT sample 500
xsamplea sample VCMI cap_cmim w=18.26u l=18.26u
xsampleb sample VCMI cap_cmim w=18.26u l=18.26u
xcomparatorh OUT VSS cap_cmim w=8.16u l=8.16u
xcomparatorl OUT VSS cap_cmim w=8.16u l=8.16u
cwire OUT VSS 50f
.ends signal_load

* reference loop output load, one side
* The signal loop's Ca and Cb go to its virtual ground, taken here as VCMI.
.subckt reference_load OUT VCMI VSS
rsample OUT sample 500
xsample sample VCMI cap_cmim w=18.26u l=18.26u
rsignal OUT signal 500
xsignala signal VCMI cap_cmim w=18.26u l=18.26u
xsignalb signal VCMI cap_cmim w=18.26u l=18.26u
cwire OUT VSS 50f
.ends reference_load

* both sides of one loop
* OUTP feeds back to INN and OUTN to INP.
.subckt signal_network OUTP OUTN SUMP SUMN VCM VCMI VSS
xsump SUMP OUTN VCM VCMI VSS summing
xsumn SUMN OUTP VCM VCMI VSS summing
xloadp OUTP VCMI VSS signal_load
xloadn OUTN VCMI VSS signal_load
.ends signal_network

.subckt reference_network OUTP OUTN SUMP SUMN VCM VCMI VSS
xsump SUMP OUTN VCM VCMI VSS summing
xsumn SUMN OUTP VCM VCMI VSS summing
xloadp OUTP VCMI VSS reference_load
xloadn OUTN VCMI VSS reference_load
.ends reference_network

* supply, references and clocks
vdd vdd 0 {vdd}
vsupply vdd vdd_sv 0
vcmsource cmsource 0 {vdd/2}
rcm cmsource vcm 100
ccm vcm 0 100p
vcmi vcmi 0 0.30
vck2 ck2 0 {vdd}

* signal loop, voltage injection
xsv vdd_sv 0 vcm ck2 sv_sp sv_sn sv_op sv_on sv_op sv_on harness
vsvp sv_fp sv_op dc 0 ac 0.5
vsvn sv_fn sv_on dc 0 ac 0.5 180
xsvnet sv_fp sv_fn sv_sp sv_sn vcm vcmi 0 signal_network

* signal loop, current injection
xsi vdd 0 vcm ck2 si_sp si_sn si_op si_on si_op si_on harness
vsip si_op si_fp 0
vsin si_on si_fn 0
isip 0 si_fp dc 0 ac 0.5
isin 0 si_fn dc 0 ac 0.5 180
xsinet si_fp si_fn si_sp si_sn vcm vcmi 0 signal_network

* reference loop, voltage injection
xrv vdd 0 vcm ck2 rv_sp rv_sn rv_op rv_on rv_op rv_on harness
vrvp rv_fp rv_op dc 0 ac 0.5
vrvn rv_fn rv_on dc 0 ac 0.5 180
xrvnet rv_fp rv_fn rv_sp rv_sn vcm vcmi 0 reference_network

* reference loop, current injection
xri vdd 0 vcm ck2 ri_sp ri_sn ri_op ri_on ri_op ri_on harness
vrip ri_op ri_fp 0
vrin ri_on ri_fn 0
irip 0 ri_fp dc 0 ac 0.5
irin 0 ri_fn dc 0 ac 0.5 180
xrinet ri_fp ri_fn ri_sp ri_sn vcm vcmi 0 reference_network

* common-mode injection, CMFB closed and held
xsc vdd 0 vcm ck2 sc_sp sc_sn sc_op sc_on sc_op sc_on harness
iscp 0 sc_op dc 0 ac 0.5
iscn 0 sc_on dc 0 ac 0.5
xscnet sc_op sc_on sc_sp sc_sn vcm vcmi 0 signal_network
xso vdd 0 vcm ck2 so_sp so_sn so_op so_on so_op so_on harness
isop 0 so_op dc 0 ac 0.5
ison 0 so_on dc 0 ac 0.5
xsonet so_op so_on so_sp so_sn vcm vcmi 0 signal_network
choldsignal xso.xamp.cmcontrol 0 1
xrc vdd 0 vcm ck2 rc_sp rc_sn rc_op rc_on rc_op rc_on harness
ircp 0 rc_op dc 0 ac 0.5
ircn 0 rc_on dc 0 ac 0.5
xrcnet rc_op rc_on rc_sp rc_sn vcm vcmi 0 reference_network
xro vdd 0 vcm ck2 ro_sp ro_sn ro_op ro_on ro_op ro_on harness
irop 0 ro_op dc 0 ac 0.5
iron 0 ro_on dc 0 ac 0.5
xronet ro_op ro_on ro_sp ro_sn vcm vcmi 0 reference_network
choldreference xro.xamp.cmcontrol 0 1

* open-loop DC gain
* The input is found by feedback so that the differential output follows vtarget. The error node
* is the input times 1000, which keeps it well above the simulator's voltage tolerance. Storage
* gates rest at VCM, as after AZ with no offset.
xgain vdd 0 vcm ck2 g_sp g_sn g_op g_on vcm vcm harness
vtarget target 0 0
eerror error 0 vol='1e3*(v(target) - v(g_op) + v(g_on))'
einp g_sp vcmi vol='0.5e-3*v(error)'
einn g_sn vcmi vol='-0.5e-3*v(error)'

.control
save sv_op sv_on sv_fp sv_fn si_op si_on vsip#branch vsin#branch
save rv_op rv_on rv_fp rv_fn ri_op ri_on vrip#branch vrin#branch
save sc_op sc_on so_op so_on rc_op rc_on ro_op ro_on g_op g_on error vsupply#branch

* supply current of one op-amp, its 10 uA reference included
op
let idd_ua = 1e6*i(vsupply)
echo idd_ua = $&idd_ua

* loop gains
* The ugf figures are the loop-gain crossovers. The op-amp's own unity-gain frequency in each
* load is about 1/0.28 times higher.
* A measure that finds no crossing leaves its vector undefined, so the lines that use it fail
* and the figure is never printed.
ac dec 50 1k 3g
let tv = -(v(sv_op) - v(sv_on))/(v(sv_fp) - v(sv_fn))
let ti = -(i(vsip) - i(vsin))/(1 + i(vsip) - i(vsin))
let tsig = (tv*ti - 1)/(2 + tv + ti)
let tv = -(v(rv_op) - v(rv_on))/(v(rv_fp) - v(rv_fn))
let ti = -(i(vrip) - i(vrin))/(1 + i(vrip) - i(vrin))
let tref = (tv*ti - 1)/(2 + tv + ti)
let tcmsig = (v(so_op) + v(so_on))/(v(sc_op) + v(sc_on)) - 1
let tcmref = (v(ro_op) + v(ro_on))/(v(rc_op) + v(rc_on)) - 1
let sigmag = mag(tsig)
let sigphase = 180/pi*cph(tsig)
let refmag = mag(tref)
let refphase = 180/pi*cph(tref)
let cmsigmag = mag(tcmsig)
let cmsigphase = 180/pi*cph(tcmsig)
let cmrefmag = mag(tcmref)
let cmrefphase = 180/pi*cph(tcmref)

meas ac fsig when sigmag=1 fall=1
meas ac psig find sigphase when sigmag=1 fall=1
meas ac fref when refmag=1 fall=1
meas ac pref find refphase when refmag=1 fall=1
meas ac fcmsig when cmsigmag=1 fall=1
meas ac pcmsig find cmsigphase when cmsigmag=1 fall=1
meas ac fcmref when cmrefmag=1 fall=1
meas ac pcmref find cmrefphase when cmrefmag=1 fall=1
* margins from the crossover phase taken into (-360, 0] deg
* The continuous phase can start a whole turn away, which would give a margin above 360 deg.
let pm_sig_deg = 180 + psig - 360*ceil(psig/360)
let pm_ref_deg = 180 + pref - 360*ceil(pref/360)
let pm_deg = min(pm_sig_deg, pm_ref_deg)
let ugf_sig_mhz = 1e-6*fsig
let ugf_ref_mhz = 1e-6*fref
let cm_pm_sig_deg = 180 + pcmsig - 360*ceil(pcmsig/360)
let cm_pm_ref_deg = 180 + pcmref - 360*ceil(pcmref/360)
let cm_pm_deg = min(cm_pm_sig_deg, cm_pm_ref_deg)
let ugf_cm_sig_mhz = 1e-6*fcmsig
let ugf_cm_ref_mhz = 1e-6*fcmref
echo pm_deg = $&pm_deg
echo pm_sig_deg = $&pm_sig_deg
echo pm_ref_deg = $&pm_ref_deg
echo ugf_sig_mhz = $&ugf_sig_mhz
echo ugf_ref_mhz = $&ugf_ref_mhz
echo cm_pm_deg = $&cm_pm_deg
echo cm_pm_sig_deg = $&cm_pm_sig_deg
echo cm_pm_ref_deg = $&cm_pm_ref_deg
echo ugf_cm_sig_mhz = $&ugf_cm_sig_mhz
echo ugf_cm_ref_mhz = $&ugf_cm_ref_mhz

* open-loop DC gain at mid-swing and at 0.25 V a side
* Each sweep starts next to the operating point, where the solver has its best start.
dc vtarget -0.05 0.55 0.01
let vd = v(g_op) - v(g_on)
let gain = db(deriv(vd)/deriv(1e-3*v(error)))
meas dc gmid find gain when vd=0
meas dc ghigh find gain when vd=0.5
let gain_mid_db = gmid
echo gain_mid_db = $&gain_mid_db
set high = "$&ghigh"
dc vtarget 0.05 -0.55 -0.01
let vd = v(g_op) - v(g_on)
let gain = db(deriv(vd)/deriv(1e-3*v(error)))
meas dc glow find gain when vd=-0.5
let gain_edge_db = min($high, glow)
echo gain_edge_db = $&gain_edge_db
.endc
.end
