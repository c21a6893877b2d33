ota_stb: loop gain of the op-amp in the signal and reference loops' amplify networks

* The differential loops are measured by Middlebrook's double injection at the op-amp outputs, one
* instance with a differential series voltage and a twin with a differential current, each closed
* at DC. The CMFB loop is wholly inside the cell, so it is measured by Blackman's impedance
* relation at the outputs: a twin with the CMFB control node held to AC ground through 1 F gives the
* open-loop common-mode impedance, and T = Z(open) / Z(closed) - 1. Holding that node also grounds
* the 100 fF sense capacitors, under 5% of the output load, which moves the phase by about a degree.
* Each loop is measured in its conversion pass (feedback factor about 0.28) and in its first
* transfer (about 0.57), where two of the three capacitors are on the output.

* op-amp with its bias cell and operating-point paths
* Every op-amp has a bias cell of its own, which gives its current and VCMI, and its own VCM
* source, so the instances do not couple through a shared VCM or VCMI. IOTA1 and IOTA2 are equal
* copies, and the other outputs are left open as in loop_settle.
* AZ is low as in conversion and CK2 high. The storage gates get DC only through 100 Mohm, a
* pole near 1.6 kHz with the capacitors on them, so they rest on the output they held (AZ closed
* at DC only). The CMFB control node rests where the switched capacitors settle, through
* 10 Mohm (a pole near 40 kHz): through 1 Gohm the refresh switches' junction leakage at 85 C
* would move the common mode by tens of millivolts, which the real refresh cancels every period.
.subckt harness VDD VSS CK2 SUMP SUMN OUTP OUTN HOLDP HOLDN VCM VCMI
xbias VDD VSS ibias spare1 spare2 spare3 VCMI bias
vcmsource cmsource VSS {vdd/2}
rcm cmsource VCM 100
ccm VCM VSS 100p
xamp VDD VSS SUMP SUMN OUTP OUTN VCM ibias VSS VSS CK2 ota
ecmfb cmset VSS vol='(v(OUTP) + v(OUTN))/2 - v(VCM) + v(xamp.cmreference)'
rcmfb cmset xamp.cmcontrol 10meg
rholdp HOLDP xamp.storep 100meg
rholdn HOLDN xamp.storen 100meg
.ends harness

* Every node takes 10 Gohm to ground, as in ota_storage. With 1 Tohm and a storage-switch NMOS
* of 8u, in one finger or two, the DC sweep found no operating point at some corners. The storage gates and summing
* nodes rest through 100 Mohm, so the 10 Gohm moves them by 1%.
.option rshunt=1e10

* Switches
* Copies of sccore's devices with their gates at the on-state drive from VDD or VSS
* bottom-plate transmission gate, as sccore_gate, driven side on b
.subckt transmission a b VDD VSS
xn a VDD b VSS sg13_lv_nmos w=9u l=0.13u ng=2 as=1.71p ad=3.06p ps=9.76u pd=19.36u
xp a VSS b VDD sg13_lv_pmos w=18u l=0.13u ng=2 as=3.42p ad=6.12p ps=18.76u pd=37.36u
.ends transmission

* top plate to the summing node or to VCMI, as xns and xnv
.subckt top t s VDD VSS
xn t VDD s VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends top

* Amplifying set, one side
* Ca, Cb and Cf share the top plate, which meets the summing node through the top switch. Each
* bottom plate takes its own switch to what it holds in that phase: pass, all three in the
* conversion pass with d = 0, first and reference_first in the two loops' first transfers.
* The summing node reaches VCMI through 100 Mohm, a pole near 900 Hz.
.subckt amplify SUM OUT VCM VCMI VDD VSS CA CB CF
xtop t SUM VDD VSS top
xca t a cap_cmim w=18.26u l=18.26u
xga a CA VDD VSS transmission
xcb t b cap_cmim w=18.26u l=18.26u
xgb b CB VDD VSS transmission
xcf t f cap_cmim w=18.26u l=18.26u
xgf f CF VDD VSS transmission
cparasitic SUM VSS 50f
rdc SUM VCMI 100meg
.ends amplify

* Sampling set, one side
* Its top plate sits at VCMI through its top switch and Cf is reset to VCM. The signal loop
* samples its output on Ca and Cb, the reference loop on Cb alone with Ca at VCM.
.subckt sample OUT VCM VCMI VDD VSS CA
xtop t VCMI VDD VSS top
xca t a cap_cmim w=18.26u l=18.26u
xga a CA VDD VSS transmission
xcb t b cap_cmim w=18.26u l=18.26u
xgb b OUT VDD VSS transmission
xcf t f cap_cmim w=18.26u l=18.26u
xgf f VCM VDD VSS transmission
.ends sample

* signal loop output load, one side
.subckt signal_load OUT VCM VCMI VDD VSS
xsample OUT VCM VCMI VDD VSS OUT sample
xcomparatorh OUT VSS cap_cmim w=8.16u l=8.16u
xcomparatorl OUT VSS cap_cmim w=8.16u l=8.16u
cwire OUT VSS 50f
.ends signal_load

* reference loop output load, one side
* With d = +-1 the signal loop's Ca and Cb take the reference through their own switches onto
* that loop's virtual ground, taken here as VCMI.
.subckt reference_load OUT VCM VCMI VDD VSS
xsample OUT VCM VCMI VDD VSS VCM sample
xtop t VCMI VDD VSS top
xsignala t a cap_cmim w=18.26u l=18.26u
xga a OUT VDD VSS transmission
xsignalb t b cap_cmim w=18.26u l=18.26u
xgb b OUT VDD VSS transmission
cwire OUT VSS 50f
.ends reference_load

* both sides of each loop, in each configuration
* OUTP feeds back to INN and OUTN to INP.
.subckt signal_pass OUTP OUTN SUMP SUMN VCM VCMI VDD VSS
xsump SUMP OUTN VCM VCMI VDD VSS VCM VCM OUTN amplify
xsumn SUMN OUTP VCM VCMI VDD VSS VCM VCM OUTP amplify
xloadp OUTP VCM VCMI VDD VSS signal_load
xloadn OUTN VCM VCMI VDD VSS signal_load
.ends signal_pass

* FIRST: Ca and Cb on the output, Cf at VCM
.subckt signal_first OUTP OUTN SUMP SUMN VCM VCMI VDD VSS
xsump SUMP OUTN VCM VCMI VDD VSS OUTN OUTN VCM amplify
xsumn SUMN OUTP VCM VCMI VDD VSS OUTP OUTP VCM amplify
xloadp OUTP VCM VCMI VDD VSS signal_load
xloadn OUTN VCM VCMI VDD VSS signal_load
.ends signal_first

.subckt reference_pass OUTP OUTN SUMP SUMN VCM VCMI VDD VSS
xsump SUMP OUTN VCM VCMI VDD VSS VCM VCM OUTN amplify
xsumn SUMN OUTP VCM VCMI VDD VSS VCM VCM OUTP amplify
xloadp OUTP VCM VCMI VDD VSS reference_load
xloadn OUTN VCM VCMI VDD VSS reference_load
.ends reference_pass

* first transfer: Ca and Cf on the output, Cb at VCM
.subckt reference_first OUTP OUTN SUMP SUMN VCM VCMI VDD VSS
xsump SUMP OUTN VCM VCMI VDD VSS OUTN VCM OUTN amplify
xsumn SUMN OUTP VCM VCMI VDD VSS OUTP VCM OUTP amplify
xloadp OUTP VCM VCMI VDD VSS reference_load
xloadn OUTN VCM VCMI VDD VSS reference_load
.ends reference_first

* Supply and clock
vdd vdd 0 {vdd}
vsupply vdd vdd_sv 0
vck2 ck2 0 {vdd}

* Differential injection
* Four loops, each as a voltage-injection instance (v) and a current-injection twin (i)
* signal loop, conversion pass
xspv vdd_sv 0 ck2 spv_sp spv_sn spv_op spv_on spv_op spv_on spv_cm spv_cmi harness
vspvp spv_fp spv_op dc 0 ac 0.5
vspvn spv_fn spv_on dc 0 ac 0.5 180
xspvnet spv_fp spv_fn spv_sp spv_sn spv_cm spv_cmi vdd 0 signal_pass
xspi vdd 0 ck2 spi_sp spi_sn spi_op spi_on spi_op spi_on spi_cm spi_cmi harness
vspip spi_op spi_fp 0
vspin spi_on spi_fn 0
ispip 0 spi_fp dc 0 ac 0.5
ispin 0 spi_fn dc 0 ac 0.5 180
xspinet spi_fp spi_fn spi_sp spi_sn spi_cm spi_cmi vdd 0 signal_pass

* signal loop, FIRST
xsfv vdd 0 ck2 sfv_sp sfv_sn sfv_op sfv_on sfv_op sfv_on sfv_cm sfv_cmi harness
vsfvp sfv_fp sfv_op dc 0 ac 0.5
vsfvn sfv_fn sfv_on dc 0 ac 0.5 180
xsfvnet sfv_fp sfv_fn sfv_sp sfv_sn sfv_cm sfv_cmi vdd 0 signal_first
xsfi vdd 0 ck2 sfi_sp sfi_sn sfi_op sfi_on sfi_op sfi_on sfi_cm sfi_cmi harness
vsfip sfi_op sfi_fp 0
vsfin sfi_on sfi_fn 0
isfip 0 sfi_fp dc 0 ac 0.5
isfin 0 sfi_fn dc 0 ac 0.5 180
xsfinet sfi_fp sfi_fn sfi_sp sfi_sn sfi_cm sfi_cmi vdd 0 signal_first

* reference loop, conversion pass
xrpv vdd 0 ck2 rpv_sp rpv_sn rpv_op rpv_on rpv_op rpv_on rpv_cm rpv_cmi harness
vrpvp rpv_fp rpv_op dc 0 ac 0.5
vrpvn rpv_fn rpv_on dc 0 ac 0.5 180
xrpvnet rpv_fp rpv_fn rpv_sp rpv_sn rpv_cm rpv_cmi vdd 0 reference_pass
xrpi vdd 0 ck2 rpi_sp rpi_sn rpi_op rpi_on rpi_op rpi_on rpi_cm rpi_cmi harness
vrpip rpi_op rpi_fp 0
vrpin rpi_on rpi_fn 0
irpip 0 rpi_fp dc 0 ac 0.5
irpin 0 rpi_fn dc 0 ac 0.5 180
xrpinet rpi_fp rpi_fn rpi_sp rpi_sn rpi_cm rpi_cmi vdd 0 reference_pass

* reference loop, first transfer
xrfv vdd 0 ck2 rfv_sp rfv_sn rfv_op rfv_on rfv_op rfv_on rfv_cm rfv_cmi harness
vrfvp rfv_fp rfv_op dc 0 ac 0.5
vrfvn rfv_fn rfv_on dc 0 ac 0.5 180
xrfvnet rfv_fp rfv_fn rfv_sp rfv_sn rfv_cm rfv_cmi vdd 0 reference_first
xrfi vdd 0 ck2 rfi_sp rfi_sn rfi_op rfi_on rfi_op rfi_on rfi_cm rfi_cmi harness
vrfip rfi_op rfi_fp 0
vrfin rfi_on rfi_fn 0
irfip 0 rfi_fp dc 0 ac 0.5
irfin 0 rfi_fn dc 0 ac 0.5 180
xrfinet rfi_fp rfi_fn rfi_sp rfi_sn rfi_cm rfi_cmi vdd 0 reference_first

* Common-mode injection
* Each loop as an instance with the CMFB closed (c) and a twin with it held (o)
* signal loop, conversion pass
xspc vdd 0 ck2 spc_sp spc_sn spc_op spc_on spc_op spc_on spc_cm spc_cmi harness
ispcp 0 spc_op dc 0 ac 0.5
ispcn 0 spc_on dc 0 ac 0.5
xspcnet spc_op spc_on spc_sp spc_sn spc_cm spc_cmi vdd 0 signal_pass
xspo vdd 0 ck2 spo_sp spo_sn spo_op spo_on spo_op spo_on spo_cm spo_cmi harness
ispop 0 spo_op dc 0 ac 0.5
ispon 0 spo_on dc 0 ac 0.5
xsponet spo_op spo_on spo_sp spo_sn spo_cm spo_cmi vdd 0 signal_pass
choldspo xspo.xamp.cmcontrol 0 1

* signal loop, FIRST
xsfc vdd 0 ck2 sfc_sp sfc_sn sfc_op sfc_on sfc_op sfc_on sfc_cm sfc_cmi harness
isfcp 0 sfc_op dc 0 ac 0.5
isfcn 0 sfc_on dc 0 ac 0.5
xsfcnet sfc_op sfc_on sfc_sp sfc_sn sfc_cm sfc_cmi vdd 0 signal_first
xsfo vdd 0 ck2 sfo_sp sfo_sn sfo_op sfo_on sfo_op sfo_on sfo_cm sfo_cmi harness
isfop 0 sfo_op dc 0 ac 0.5
isfon 0 sfo_on dc 0 ac 0.5
xsfonet sfo_op sfo_on sfo_sp sfo_sn sfo_cm sfo_cmi vdd 0 signal_first
choldsfo xsfo.xamp.cmcontrol 0 1

* reference loop, conversion pass
xrpc vdd 0 ck2 rpc_sp rpc_sn rpc_op rpc_on rpc_op rpc_on rpc_cm rpc_cmi harness
irpcp 0 rpc_op dc 0 ac 0.5
irpcn 0 rpc_on dc 0 ac 0.5
xrpcnet rpc_op rpc_on rpc_sp rpc_sn rpc_cm rpc_cmi vdd 0 reference_pass
xrpo vdd 0 ck2 rpo_sp rpo_sn rpo_op rpo_on rpo_op rpo_on rpo_cm rpo_cmi harness
irpop 0 rpo_op dc 0 ac 0.5
irpon 0 rpo_on dc 0 ac 0.5
xrponet rpo_op rpo_on rpo_sp rpo_sn rpo_cm rpo_cmi vdd 0 reference_pass
choldrpo xrpo.xamp.cmcontrol 0 1

* reference loop, first transfer
xrfc vdd 0 ck2 rfc_sp rfc_sn rfc_op rfc_on rfc_op rfc_on rfc_cm rfc_cmi harness
irfcp 0 rfc_op dc 0 ac 0.5
irfcn 0 rfc_on dc 0 ac 0.5
xrfcnet rfc_op rfc_on rfc_sp rfc_sn rfc_cm rfc_cmi vdd 0 reference_first
xrfo vdd 0 ck2 rfo_sp rfo_sn rfo_op rfo_on rfo_op rfo_on rfo_cm rfo_cmi harness
irfop 0 rfo_op dc 0 ac 0.5
irfon 0 rfo_on dc 0 ac 0.5
xrfonet rfo_op rfo_on rfo_sp rfo_sn rfo_cm rfo_cmi vdd 0 reference_first
choldrfo xrfo.xamp.cmcontrol 0 1

* open-loop DC gain
* The input is found by feedback so that the differential output follows vtarget. The error node
* is the input times 1000, which keeps it well above the simulator's voltage tolerance. Storage
* gates rest at VCM, as after AZ with no offset.
xgain vdd 0 ck2 g_sp g_sn g_op g_on g_cm g_cm g_cm g_cmi harness
vtarget target 0 0
eerror error 0 vol='1e3*(v(target) - v(g_op) + v(g_on))'
einp g_sp g_cmi vol='0.5e-3*v(error)'
einn g_sn g_cmi vol='-0.5e-3*v(error)'

.control
save spv_op spv_on spv_fp spv_fn spi_op spi_on vspip#branch vspin#branch
save sfv_op sfv_on sfv_fp sfv_fn sfi_op sfi_on vsfip#branch vsfin#branch
save rpv_op rpv_on rpv_fp rpv_fn rpi_op rpi_on vrpip#branch vrpin#branch
save rfv_op rfv_on rfv_fp rfv_fn rfi_op rfi_on vrfip#branch vrfin#branch
save spc_op spc_on spo_op spo_on sfc_op sfc_on sfo_op sfo_on
save rpc_op rpc_on rpo_op rpo_on rfc_op rfc_on rfo_op rfo_on
save g_op g_on error vsupply#branch spv_cmi

* Operating point
* ngspice falls back on a transient from rest when Newton, gmin and source stepping all fail, and
* reports that state as the operating point. The fallback is turned off, so the bias cells must
* start in the DC solution itself, and a point that does not converge is an error that voids the
* run. The same holds for the AC analysis's own operating point and each point of the DC sweeps.
optran 1 1 1 0 10u 0

* supply current of one op-amp with its bias cell, and what that cell gives
op
let idd_ua = 1e6*i(vsupply)
let vcmi_mv = 1e3*v(spv_cmi)
echo idd_ua = $&idd_ua
echo vcmi_mv = $&vcmi_mv

* loop gains
* The ugf figures are the loop-gain crossovers. The op-amp's own unity-gain frequency in each
* load is about 1/beta times higher.
* A measure that finds no crossing leaves its vector undefined, so the lines that use it fail
* and the figure is never printed.
ac dec 50 1k 3g
let tv = -(v(spv_op) - v(spv_on))/(v(spv_fp) - v(spv_fn))
let ti = -(i(vspip) - i(vspin))/(1 + i(vspip) - i(vspin))
let tsigpass = (tv*ti - 1)/(2 + tv + ti)
let tv = -(v(sfv_op) - v(sfv_on))/(v(sfv_fp) - v(sfv_fn))
let ti = -(i(vsfip) - i(vsfin))/(1 + i(vsfip) - i(vsfin))
let tsigfirst = (tv*ti - 1)/(2 + tv + ti)
let tv = -(v(rpv_op) - v(rpv_on))/(v(rpv_fp) - v(rpv_fn))
let ti = -(i(vrpip) - i(vrpin))/(1 + i(vrpip) - i(vrpin))
let trefpass = (tv*ti - 1)/(2 + tv + ti)
let tv = -(v(rfv_op) - v(rfv_on))/(v(rfv_fp) - v(rfv_fn))
let ti = -(i(vrfip) - i(vrfin))/(1 + i(vrfip) - i(vrfin))
let treffirst = (tv*ti - 1)/(2 + tv + ti)
let tcmsigpass = (v(spo_op) + v(spo_on))/(v(spc_op) + v(spc_on)) - 1
let tcmsigfirst = (v(sfo_op) + v(sfo_on))/(v(sfc_op) + v(sfc_on)) - 1
let tcmrefpass = (v(rpo_op) + v(rpo_on))/(v(rpc_op) + v(rpc_on)) - 1
let tcmreffirst = (v(rfo_op) + v(rfo_on))/(v(rfc_op) + v(rfc_on)) - 1

* crossover and margin of each loop
* The margin takes the crossover phase into (-360, 0] deg: the continuous phase can start a whole
* turn away, which would give a margin above 360 deg.
foreach loop sigpass sigfirst refpass reffirst cmsigpass cmsigfirst cmrefpass cmreffirst
  let magnitude = mag(t$loop)
  let phase = 180/pi*cph(t$loop)
  meas ac f$loop when magnitude=1 fall=1
  meas ac p$loop find phase when magnitude=1 fall=1
  let pm_$loop = 180 + p$loop - 360*ceil(p$loop/360)
  let ugf_$loop = 1e-6*f$loop
end

let pm_sig_pass_deg = pm_sigpass
let pm_sig_first_deg = pm_sigfirst
let pm_ref_pass_deg = pm_refpass
let pm_ref_first_deg = pm_reffirst
let pm_amplify_deg = min(min(pm_sigpass, pm_sigfirst), min(pm_refpass, pm_reffirst))
let ugf_sig_pass_mhz = ugf_sigpass
let ugf_sig_first_mhz = ugf_sigfirst
let ugf_ref_pass_mhz = ugf_refpass
let ugf_ref_first_mhz = ugf_reffirst
let cm_pm_sig_pass_deg = pm_cmsigpass
let cm_pm_sig_first_deg = pm_cmsigfirst
let cm_pm_ref_pass_deg = pm_cmrefpass
let cm_pm_ref_first_deg = pm_cmreffirst
let cm_pm_deg = min(min(pm_cmsigpass, pm_cmsigfirst), min(pm_cmrefpass, pm_cmreffirst))
let ugf_cm_sig_pass_mhz = ugf_cmsigpass
let ugf_cm_sig_first_mhz = ugf_cmsigfirst
let ugf_cm_ref_pass_mhz = ugf_cmrefpass
let ugf_cm_ref_first_mhz = ugf_cmreffirst
print pm_amplify_deg pm_sig_pass_deg pm_sig_first_deg pm_ref_pass_deg pm_ref_first_deg
print ugf_sig_pass_mhz ugf_sig_first_mhz ugf_ref_pass_mhz ugf_ref_first_mhz
print cm_pm_deg cm_pm_sig_pass_deg cm_pm_sig_first_deg cm_pm_ref_pass_deg cm_pm_ref_first_deg
print ugf_cm_sig_pass_mhz ugf_cm_sig_first_mhz ugf_cm_ref_pass_mhz ugf_cm_ref_first_mhz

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
