model_noise: noise estimates of the three amplify networks, with the op-amp and its real load

* Each network is ota_stb's amplify set with its real output load, closed at DC. A differential
* source stands in for the voltage that the network amplifies, so that .noise gives the output
* noise and the network's own gain to that output. The output noise integrated from 100 kHz, the
* conversion rate below which offset storage takes most of the drift, to 10 GHz, past the
* closed loop's bandwidth, and divided by that gain, is the estimate of its input-referred noise.
* Stand-ins with no counterpart in the product (the DC paths of floating nodes and the
* common-mode hold) are noiseless. The switches and the bias cell make noise as well as the
* op-amp, so each estimate covers the whole network in its amplify phase, taken as continuous
* time, with no account of how the next set samples it.

* Op-amp with its bias cell, as in ota_stb
.subckt harness VDD VSS SUMP SUMN OUTP OUTN VCM VCMI
xbias VDD VSS ibias spare1 spare2 spare3 VCMI bias
vcmsource cmsource VSS {vdd/2}
rcm cmsource VCM 100
ccm VCM VSS 100p
xamp VDD VSS SUMP SUMN OUTP OUTN VCM ibias VSS VSS VDD ota
ecmfb cmset VSS vol='(v(OUTP) + v(OUTN))/2 - v(VCM) + v(xamp.cmreference)'
rcmfb cmset xamp.cmcontrol 10meg noisy=0
rholdp VCM xamp.storep 1g noisy=0
rholdn VCM xamp.storen 1g noisy=0
.ends harness

* Switches
* Copies of sccore's devices with their gates at the on-state drive
.subckt transmission a b VDD VSS
xn a VDD b VSS sg13_lv_nmos w=9u l=0.13u ng=2 as=1.71p ad=3.06p ps=9.76u pd=19.36u
xp a VSS b VDD sg13_lv_pmos w=18u l=0.13u ng=2 as=3.42p ad=6.12p ps=18.76u pd=37.36u
.ends transmission

.subckt top t s VDD VSS
xn t VDD s VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends top

* Amplifying set, one side
* The summing node reaches VCMI through a noiseless 1 Gohm, a pole near 90 Hz.
.subckt amplify SUM VCMI VDD VSS CA CB CF
xtop t SUM VDD VSS top
xca t a cap_cmim w=18.26u l=18.26u
xga a CA VDD VSS transmission
xcb t b cap_cmim w=18.26u l=18.26u
xgb b CB VDD VSS transmission
xcf t f cap_cmim w=18.26u l=18.26u
xgf f CF VDD VSS transmission
cparasitic SUM VSS 50f
rdc SUM VCMI 1g noisy=0
.ends amplify

* Sampling set, one side
.subckt sample OUT VCM VCMI VDD VSS CA
xtop t VCMI VDD VSS top
xca t a cap_cmim w=18.26u l=18.26u
xga a CA VDD VSS transmission
xcb t b cap_cmim w=18.26u l=18.26u
xgb b OUT VDD VSS transmission
xcf t f cap_cmim w=18.26u l=18.26u
xgf f VCM VDD VSS transmission
.ends sample

* Signal loop output load, one side
.subckt signal_load OUT VCM VCMI VDD VSS
xsample OUT VCM VCMI VDD VSS OUT sample
xcomparatorh OUT VSS cap_cmim w=8.16u l=8.16u
xcomparatorl OUT VSS cap_cmim w=8.16u l=8.16u
cwire OUT VSS 50f
.ends signal_load

* Reference loop output load, one side
.subckt reference_load OUT VCM VCMI VDD VSS
xsample OUT VCM VCMI VDD VSS VCM sample
xtop t VCMI VDD VSS top
xsignala t a cap_cmim w=18.26u l=18.26u
xga a OUT VDD VSS transmission
xsignalb t b cap_cmim w=18.26u l=18.26u
xgb b OUT VDD VSS transmission
cwire OUT VSS 50f
.ends reference_load

* Networks
* OUTP feeds back to SUMN and OUTN to SUMP. DRIVEP and DRIVEN carry the amplified voltage about
* VCM, half of it on each side.
* FIRST: Ca and Cb flip onto the output, Cf at VCM. The source sits in series with the flipped
* plates, as the sampled input does, so the gain is one.
.subckt first_network OUTP OUTN SUMP SUMN VCM VCMI VDD VSS DRIVEP DRIVEN
eflipp flipp OUTN DRIVEP VCM 1
eflipn flipn OUTP DRIVEN VCM 1
xsump SUMP VCMI VDD VSS flipp flipp VCM amplify
xsumn SUMN VCMI VDD VSS flipn flipn VCM amplify
xloadp OUTP VCM VCMI VDD VSS signal_load
xloadn OUTN VCM VCMI VDD VSS signal_load
.ends first_network

* signal loop conversion pass: Ca and Cb take the residue, Cf the output, gain two
.subckt pass_network OUTP OUTN SUMP SUMN VCM VCMI VDD VSS DRIVEP DRIVEN
xsump SUMP VCMI VDD VSS DRIVEP DRIVEP OUTN amplify
xsumn SUMN VCMI VDD VSS DRIVEN DRIVEN OUTP amplify
xloadp OUTP VCM VCMI VDD VSS signal_load
xloadn OUTN VCM VCMI VDD VSS signal_load
.ends pass_network

* reference loop pass: Cb takes P, Ca sits at VCM, Cf the output, gain one
.subckt reference_network OUTP OUTN SUMP SUMN VCM VCMI VDD VSS DRIVEP DRIVEN
xsump SUMP VCMI VDD VSS VCM DRIVEP OUTN amplify
xsumn SUMN VCMI VDD VSS VCM DRIVEN OUTP amplify
xloadp OUTP VCM VCMI VDD VSS reference_load
xloadn OUTN VCM VCMI VDD VSS reference_load
.ends reference_network

* One network a run, chosen by network: 1 FIRST, 2 the conversion pass, 3 the reference pass.
* Each converges alone, but the three together fail the operating point.
.param network=1
vdd vdd 0 {vdd}
xamp vdd 0 sump sumn outp outn cm cmi harness
vin in 0 dc 0 ac 1
edrivep drivep cm in 0 0.5
edriven driven cm in 0 -0.5
.if (network == 1)
xfirst outp outn sump sumn cm cmi vdd 0 drivep driven first_network
.elseif (network == 2)
xpass outp outn sump sumn cm cmi vdd 0 drivep driven pass_network
.else
xreference outp outn sump sumn cm cmi vdd 0 drivep driven reference_network
.endif

* Resistor check
* One ladder unit of rppd, its resistance from a DC current and its noise density at 1 MHz, where
* thermal noise alone is left. Its square is about 4kTR when the resistor makes noise.
icheck 0 checkdc 1u
xcheckdc checkdc 0 0 rppd w=1u l=24u
vcheck checksource 0 dc 0 ac 1
rcheckfeed checksource check 1e15 noisy=0
xcheck check 0 0 rppd w=1u l=24u

* .noise reads wrong with KLU, so this deck takes the sparse solver.
.option sparse

.control
set num_threads=1
optran 1 1 1 0 10u 0

op
let resistance = v(checkdc)/1u
echo check_resistance_ohm = $&resistance
* Each noise analysis leaves its spectra in one plot and, after it, their integrals in another.
noise v(check) vcheck lin 2 1meg 2meg
setplot previous
let density = onoise_spectrum[0]
echo check_density = $&density

noise v(outp, outn) vin dec 20 100k 10g
echo network_output_v = $&onoise_total
setplot previous
let gain = onoise_spectrum[0]/inoise_spectrum[0]
echo network_gain = $&gain
.endc
.end
