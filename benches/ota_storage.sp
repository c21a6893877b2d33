ota_storage: loop gain of each op-amp's offset-storage loop, both loops in TRACK with AZ closed
.include ../circuits/comparator.sp
.include ../circuits/ladder.sp

* While AZ is high each op-amp closes a second loop: output, storage switch, 1 pF storage capacitor,
* auxiliary pair and back to the output. The loop can't be cut inside the drawn op-amp, so it is
* read from two current injections on either side of the storage switch, each in a core of its
* own: a differential current into the outputs (o) and one into the storage nodes (s). With z_xy
* the differential voltage at x for a unit current into y, every path between the two sides but
* the auxiliary pair is passive and reciprocal, so the loop's return ratio is
* T = z_so (z_so - z_os) / (z_oo z_ss - z_so^2).
* On the schematic at ss_cold this gave the same margin and crossover, within 0.01 deg and 0.1%,
* as Middlebrook's double injection at the storage pair's gates cut in a copy of the op-amp.

* Both loops in TRACK
* The neighbours are the product's own: the bias cell, both sccore cells, both comparators, the
* ladder and the clock generator, with CLK held at a level, so that the phases are TRACK's with CK1
* (CLK high) or CK2 (CLK low) on. VCM and the references come through 100 ohm with 100 pF, the
* input sits at VCM, and the wire loads are adc_core's. The CMFB control nodes take their DC level
* through 10 Mohm, a pole near 40 kHz, since the refresh is static with CLK held.
.subckt track VDD VSS CLK SOUTP SOUTN ROUTP ROUTN
vcmsource cmsource VSS {vdd/2}
rcm cmsource vcm 100
ccm vcm VSS 100p
vrefp refpsource VSS {vdd/2 + 0.25}
rrefp refpsource vrefp 100
crefp vrefp VSS 100p
vrefn refnsource VSS {vdd/2 - 0.25}
rrefn refnsource vrefn 100
crefn vrefn VSS 100p
rinp vcm vinp 100
cinp vinp VSS 20p
rinn vcm vinn 100
cinn vinn VSS 20p
vtrack track VSS {vdd}
vaz az VSS {vdd}
xbias VDD VSS ibsig ibref ibhigh iblow vcmi bias
xladder VDD VSS vrefp vrefn VSS thp thn ladder
xclock CLK track VSS VSS VSS ck1 ck2 hc hce hf hfe lc lce ln lne lf lfe trk trke ctrk cpre clat VDD VSS clkgen
xsigamp VDD VSS ssumn ssump SOUTP SOUTN vcm ibsig az ck1 ck2 ota
xsigcore ssump ssumn SOUTP SOUTN vinp vinn vinp vinn SOUTP SOUTN ROUTP ROUTN SOUTP SOUTN vcm vcm vcm vcmi
+ hc hce hf hfe lc lce trk trke dhigh dlow VDD VSS sccore
xrefamp VDD VSS rsumn rsump ROUTP ROUTN vcm ibref az ck1 ck2 ota
xrefcore rsump rsumn ROUTP ROUTN vrefp vrefn vcm vcm vcm vcm vcm vcm vcm vcm ROUTP ROUTN vcm vcmi
+ ln lne lf lfe hc hce trk trke VSS VSS VDD VSS sccore
xhigh VDD VSS SOUTP SOUTN thp thn vcmi ibhigh ctrk cpre clat dhigh comparator
xlow VDD VSS SOUTN SOUTP thp thn vcmi iblow ctrk cpre clat dlow comparator
cw1 ssump VSS 10f
cw2 ssumn VSS 10f
cw3 rsump VSS 10f
cw4 rsumn VSS 10f
cw5 SOUTP VSS 40f
cw6 SOUTN VSS 40f
cw7 ROUTP VSS 80f
cw8 ROUTN VSS 80f
ecmfbsig cmsig VSS vol='(v(SOUTP) + v(SOUTN))/2 - v(vcm) + v(xsigamp.cmreference)'
rcmfbsig cmsig xsigamp.cmcontrol 10meg
ecmfbref cmref VSS vol='(v(ROUTP) + v(ROUTN))/2 - v(vcm) + v(xrefamp.cmreference)'
rcmfbref cmref xrefamp.cmcontrol 10meg
.ends track

* Set B's plates, its top plates and the comparators' far sides float in TRACK, held only by the
* leakage of off switches. With 1 Tohm from every node to ground the operating point does not
* converge, and 10 Gohm does while sitting far below the loops' kHz on any node here.
.option rshunt=1e10 klu

vdd vdd 0 {vdd}
vclkhigh clkhigh 0 {vdd}
vclklow clklow 0 0

* Injections
* Each op-amp with CK1 on (h) and with CK2 on (l), output side (o) and storage side (s)
xsoh vdd 0 clkhigh soh_sp soh_sn soh_rp soh_rn track
isohp 0 soh_sp dc 0 ac 0.5
isohn 0 soh_sn dc 0 ac 0.5 180
xssh vdd 0 clkhigh ssh_sp ssh_sn ssh_rp ssh_rn track
isshp 0 xssh.xsigamp.storep dc 0 ac 0.5
isshn 0 xssh.xsigamp.storen dc 0 ac 0.5 180
xsol vdd 0 clklow sol_sp sol_sn sol_rp sol_rn track
isolp 0 sol_sp dc 0 ac 0.5
isoln 0 sol_sn dc 0 ac 0.5 180
xssl vdd 0 clklow ssl_sp ssl_sn ssl_rp ssl_rn track
isslp 0 xssl.xsigamp.storep dc 0 ac 0.5
issln 0 xssl.xsigamp.storen dc 0 ac 0.5 180
xroh vdd 0 clkhigh roh_sp roh_sn roh_rp roh_rn track
irohp 0 roh_rp dc 0 ac 0.5
irohn 0 roh_rn dc 0 ac 0.5 180
xrsh vdd 0 clkhigh rsh_sp rsh_sn rsh_rp rsh_rn track
irshp 0 xrsh.xrefamp.storep dc 0 ac 0.5
irshn 0 xrsh.xrefamp.storen dc 0 ac 0.5 180
xrol vdd 0 clklow rol_sp rol_sn rol_rp rol_rn track
irolp 0 rol_rp dc 0 ac 0.5
iroln 0 rol_rn dc 0 ac 0.5 180
xrsl vdd 0 clklow rsl_sp rsl_sn rsl_rp rsl_rn track
irslp 0 xrsl.xrefamp.storep dc 0 ac 0.5
irsln 0 xrsl.xrefamp.storen dc 0 ac 0.5 180

.control
set num_threads=1
save soh_sp soh_sn xsoh.xsigamp.storep xsoh.xsigamp.storen ssh_sp ssh_sn xssh.xsigamp.storep xssh.xsigamp.storen
save sol_sp sol_sn xsol.xsigamp.storep xsol.xsigamp.storen ssl_sp ssl_sn xssl.xsigamp.storep xssl.xsigamp.storen
save roh_rp roh_rn xroh.xrefamp.storep xroh.xrefamp.storen rsh_rp rsh_rn xrsh.xrefamp.storep xrsh.xrefamp.storen
save rol_rp rol_rn xrol.xrefamp.storep xrol.xrefamp.storen rsl_rp rsl_rn xrsl.xrefamp.storep xrsl.xrefamp.storen

* Operating point
* As in ota_stb, the fallback on a transient from rest is off, so a point that does not converge
* voids the run rather than leaving latches where a transient stopped.
optran 1 1 1 0 10u 0

* Return ratios
ac dec 50 1k 3g

* Balance of each injection
* A lost half of an injection would still give a margin, so each pair of injected nodes must move
* mostly apart.
foreach node soh_s sol_s roh_r rol_r xssh.xsigamp.store xssl.xsigamp.store xrsh.xrefamp.store xrsl.xrefamp.store
  let common = vecmax(mag(v({$node}p) + v({$node}n)))
  let difference = vecmax(mag(v({$node}p) - v({$node}n)))
  if common > 0.1*difference
    echo error: the injection at {$node}p and {$node}n is not differential
  end
end

let zoo = v(soh_sp) - v(soh_sn)
let zso = v(xsoh.xsigamp.storep) - v(xsoh.xsigamp.storen)
let zos = v(ssh_sp) - v(ssh_sn)
let zss = v(xssh.xsigamp.storep) - v(xssh.xsigamp.storen)
let tsigh = zso*(zso - zos)/(zoo*zss - zso*zso)
let zoo = v(sol_sp) - v(sol_sn)
let zso = v(xsol.xsigamp.storep) - v(xsol.xsigamp.storen)
let zos = v(ssl_sp) - v(ssl_sn)
let zss = v(xssl.xsigamp.storep) - v(xssl.xsigamp.storen)
let tsigl = zso*(zso - zos)/(zoo*zss - zso*zso)
let zoo = v(roh_rp) - v(roh_rn)
let zso = v(xroh.xrefamp.storep) - v(xroh.xrefamp.storen)
let zos = v(rsh_rp) - v(rsh_rn)
let zss = v(xrsh.xrefamp.storep) - v(xrsh.xrefamp.storen)
let trefh = zso*(zso - zos)/(zoo*zss - zso*zso)
let zoo = v(rol_rp) - v(rol_rn)
let zso = v(xrol.xrefamp.storep) - v(xrol.xrefamp.storen)
let zos = v(rsl_rp) - v(rsl_rn)
let zss = v(xrsl.xrefamp.storep) - v(xrsl.xrefamp.storen)
let trefl = zso*(zso - zos)/(zoo*zss - zso*zso)

* Crossover and margin of each loop
* As in ota_stb: the crossover phase is taken into (-360, 0] deg, and a loop that never crosses
* leaves its measure undefined, which voids the run.
foreach loop sigh sigl refh refl
  let magnitude = mag(t$loop)
  let phase = 180/pi*cph(t$loop)
  meas ac f$loop when magnitude=1 fall=1
  meas ac p$loop find phase when magnitude=1 fall=1
  let pm_$loop = 180 + p$loop - 360*ceil(p$loop/360)
  let ugf_$loop = 1e-6*f$loop
end
let dc_sig = db(tsigh[0])
let dc_ref = db(trefh[0])

let storage_sig_ck1_deg = pm_sigh
let storage_sig_ck2_deg = pm_sigl
let storage_ref_ck1_deg = pm_refh
let storage_ref_ck2_deg = pm_refl
let storage_sig_deg = min(pm_sigh, pm_sigl)
let storage_ref_deg = min(pm_refh, pm_refl)
let pm_storage_deg = min(storage_sig_deg, storage_ref_deg)
let ugf_storage_sig_ck1_mhz = ugf_sigh
let ugf_storage_sig_ck2_mhz = ugf_sigl
let ugf_storage_ref_ck1_mhz = ugf_refh
let ugf_storage_ref_ck2_mhz = ugf_refl
let dc_storage_sig_db = dc_sig
let dc_storage_ref_db = dc_ref
print pm_storage_deg storage_sig_deg storage_ref_deg
print storage_sig_ck1_deg storage_sig_ck2_deg storage_ref_ck1_deg storage_ref_ck2_deg
print ugf_storage_sig_ck1_mhz ugf_storage_sig_ck2_mhz ugf_storage_ref_ck1_mhz ugf_storage_ref_ck2_mhz
print dc_storage_sig_db dc_storage_ref_db
.endc
.end
