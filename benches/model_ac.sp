model_ac: the op-amp's input capacitance and its output-to-input transcapacitance

* Two op-amps, each with its own bias cell. The first has its outputs held at VCM and its inputs
* driven differentially about VCMI, which gives the input capacitance per side. The second has its
* inputs held at VCMI and its outputs driven differentially, which gives the charge that an output
* change draws through the op-amp onto the summing nodes.
* AZ is low and CK2 high, as in conversion. The storage gates rest at VCM through 1 Gohm and the
* CMFB control node at its reference through 10 Mohm, both far below 100 kHz.
.subckt harness VDD VSS VCM VCMI SUMP SUMN OUTP OUTN
xbias VDD VSS ibias spare1 spare2 spare3 VCMI bias
xamp VDD VSS SUMP SUMN OUTP OUTN VCM ibias VSS VSS VDD ota
ecmfb cmset VSS vol='(v(OUTP) + v(OUTN))/2 - v(VCM) + v(xamp.cmreference)'
rcmfb cmset xamp.cmcontrol 10meg
rholdp VCM xamp.storep 1g
rholdn VCM xamp.storen 1g
.ends harness

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* Input capacitance
xinput vdd 0 vcm incmi insump insumn inoutp inoutn harness
vinp insump incmi dc 0 ac 0.5
vinn insumn incmi dc 0 ac 0.5 180
vinoutp inoutp vcm 0
vinoutn inoutn vcm 0

* Transcapacitance
* The p-side capacitors of a loop meet on the op-amp's inverting input, so OUTP feeds back to INN.
xcoupling vdd 0 vcm cocmi cosump cosumn cooutp cooutn harness
vcop cosump cocmi 0
vcon cosumn cocmi 0
vcooutp cooutp vcm dc 0 ac 0.5
vcooutn cooutn vcm dc 0 ac 0.5 180

.control
set num_threads=1
optran 1 1 1 0 10u 0
ac dec 1 100k 1meg
let omega = 2*pi*frequency[0]
* A source's current flows from its positive node through it, so the current into a pin is -i.
let input_f = -imag(i(vinp)[0] - i(vinn)[0])/(omega*real(v(insump)[0] - v(insumn)[0]))
* coupling: charge drawn from INN per volt of OUTP and from INP per volt of OUTN
let coupling_f = imag(i(vcon)[0] - i(vcop)[0])/(omega*real(v(cooutp)[0] - v(cooutn)[0]))
echo input_capacitance_f = $&input_f
echo coupling_f = $&coupling_f
.endc
.end
