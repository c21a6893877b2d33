model_dc_reference: the reference loop's op-amp, on IOTA2, with its differential DC transfer at VCM

* Reference loop op-amp on IOTA2 with its bias cell and an ideal common-mode hold at VCM
* It runs apart from model_dc: a fourth op-amp in that deck left the operating point unsolved at
* ss_cold. The storage gates rest at VCM through 100 Mohm, as after AZ with no offset.
.subckt harness VDD VSS VCM VCMI SUMP SUMN OUTP OUTN
xbias VDD VSS spare1 ibias spare2 spare3 VCMI bias
xamp VDD VSS SUMP SUMN OUTP OUTN VCM ibias VSS VSS VDD ota
ecmfb cmset VSS vol='(v(OUTP) + v(OUTN))/2 - v(VCM) + v(xamp.cmreference)'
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
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vtarget target 0 0
xop vdd 0 vcm vcmi sump sumn outp outn harness
eerror error 0 vol='1e3*(v(target) - v(outp) + v(outn))'
einp sump vcmi vol='0.5e-3*v(error)'
einn sumn vcmi vol='-0.5e-3*v(error)'

.control
set num_threads=1
save target outp outn error
optran 1 1 1 0 10u 0
option itl2=1000 gmin=1e-10
set wr_singlescale
set wr_vecnames
option numdgt=10

dc vtarget -0.55 0.55 0.005
let output = v(outp) - v(outn)
let input = 1e-3*v(error)
wrdata opamp_reference.txt output input
echo sweeps_written = 1
.endc
.end
