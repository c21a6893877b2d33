offset_storage: op-amp offset left after the product's offset storage, read in one amplify phase
.include ../circuits/sccore.sp

* Run
* The reset is held for reset_us and released at the next rising clock edge, as in adc_dc. Then come
* the ten TRACK periods with AZ closed in periods 1 to 8, FIRST, through which this loop waits, and
* the measured amplify phase in the low half of period 10. storage=0 keeps AZ open, which gives the
* offset before storage.
.param vdd=1.2 reset_us=3 storage=1
.param start_us='ceil(2 * reset_us) / 2'
.param track_end='(start_us + 5) * 1u'
.param amplify='(start_us + 5.25) * 1u'
.param reading='(start_us + 5.5) * 1u - 1n'

* Supply, common mode and bias
* Everything ramps from 0 in 100 ns, as at power-up. IOTA2 feeds the op-amp, as it feeds the
* reference loop's op-amp. The other outputs end in 40 kohm, about the drop of the diodes they feed.
vdd vddsource 0 pwl(0 0 100n {vdd})
rdd vddsource vdd 0.5
vcm cmsource 0 pwl(0 0 100n {vdd/2})
rcm cmsource vcm 100
ccm vcm 0 100p
xbias vdd 0 ibspare ibias ibspare1 ibspare2 vcmi bias
rspare ibspare 0 40k
rspare1 ibspare1 0 40k
rspare2 ibspare2 0 40k

* CMFB clocks
* CK1 in the high half and CK2 in the low half, free-running with 3 ns gaps, as the clock generator
* gives them.
vck1 ck1source 0 pulse(0 {vdd} 3n 1n 1n 245n 500n)
vck2 ck2source 0 pulse(0 {vdd} 253n 1n 1n 245n 500n)
rck1 ck1source ck1 100
rck2 ck2source ck2 100

* AZ
* Periods 1 to 8, 1 ns after the clock edges, as the sequencer's outputs follow them.
vaz azsource 0 pwl(0 0 {(start_us + 0.5) * 1u + 1n} 0 {(start_us + 0.5) * 1u + 2n} {vdd * storage}
+ {(start_us + 4.5) * 1u + 1n} {vdd * storage} {(start_us + 4.5) * 1u + 2n} 0)
raz azsource az 100

* Switch phases
* Each phase comes in both polarities through 100 ohm with 1 ns edges. TRACK phases are on from
* power-up. As in the clock generator, the top plates open on the early phase, 3 ns ahead of the
* bottom plates, and the amplify phase closes 9 ns after its clock edge.
.subckt held on onb finish=1
vtrue true 0 pwl(0 0 100n {vdd} {finish} {vdd} {finish + 1n} 0)
vcomplement complement 0 pwl(0 0 {finish} 0 {finish + 1n} {vdd})
rtrue true on 100
rcomplement complement onb 100
.ends held

.subckt window on onb begin=1 finish=2
vtrue true 0 pwl(0 0 {begin} 0 {begin + 1n} {vdd} {finish} {vdd} {finish + 1n} 0)
vcomplement complement 0 pwl(0 0 100n {vdd} {begin} {vdd} {begin + 1n} 0 {finish} 0 {finish + 1n} {vdd})
rtrue true on 100
rcomplement complement onb 100
.ends window

* top plates to VCMI
xearly tv tvb held finish={track_end}
* bottom plates track VCM and Cf is reset
xtrack trk trkb held finish={track_end + 3n}
* summing nodes held at VCMI whenever no set is on the op-amp
xfree free freeb held finish={amplify + 9n}
* amplify: top plates to the summing nodes, Ca and Cb to VCM (d = 0), Cf to the output
xamplify amp ampb window begin={amplify + 9n} finish={reading + 10n}

* Op-amp
xamp vdd 0 sumn sump outp outn vcm ibias az ck1 ck2 ota

* Amplify network
* One set of the reference loop, built from the loop's own side and entry cells, with zero at its
* input. In the measured phase Ca and Cb go to VCM and Cf closes the loop: a recirculation pass,
* feedback factor about 0.28. The unused paths (sampling, decisions, flip) are held off.
xsidep sump outp vcm vcm vcm vcm vcmi p_top p_a p_b p_f amp tv 0 vdd trk trkb amp ampb 0 vdd 0 vdd amp ampb
+ vdd 0 sccore_side
xentryp p_a p_b p_f vcm vcm outp vcm outp trk trkb 0 vdd vdd 0 sccore_entry
xsiden sumn outn vcm vcm vcm vcm vcmi n_top n_a n_b n_f amp tv 0 vdd trk trkb amp ampb 0 vdd 0 vdd amp ampb
+ vdd 0 sccore_side
xentryn n_a n_b n_f vcm vcm outn vcm outn trk trkb 0 vdd vdd 0 sccore_entry
* summing-node reset, 1 um as in the loop
xresetp sump free vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetn sumn free vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire loads
* As in adc_core: 20 fF on each summing node, 80 fF on each output, which runs to the other loop.
xwsump sump 0 cparasitic c=20f
xwsumn sumn 0 cparasitic c=20f
xwoutp outp 0 cparasitic c=80f
xwoutn outn 0 cparasitic c=80f

.option method=gear klu
.tran 2n {reading + 20n} uic
.save v(sump) v(sumn) v(outp) v(outn) v(xamp.storep) v(xamp.storen)

* Offset left
* The pass's error at the output holds the offset left in the op-amp and the charge that the
* network's own switches leave on the summing nodes. The budget is 0.05% of P at the output of a
* pass (125 uV), stated input-referred through the feedback factor 0.28, so offset_uv refers the
* error in the same way. The closed loop holds the op-amp's own part between its inputs
* (opamp_residual_uv). The last three figures show the storage step by step: the output and the
* difference stored 10 ns before the clock edge that ends AZ, and how far that difference has
* moved by the end of TRACK, after the storage switches open.
.meas tran outputs find par('v(outp) - v(outn)') at={reading}
.meas tran inputs find par('v(sump) - v(sumn)') at={reading}
.meas tran storage_output find par('v(outp) - v(outn)') at={(start_us + 4.5) * 1u - 10n}
.meas tran stored_before find par('v(xamp.storep) - v(xamp.storen)') at={(start_us + 4.5) * 1u - 10n}
.meas tran stored_after find par('v(xamp.storep) - v(xamp.storen)') at={track_end}
.meas tran offset_uv param='outputs * 0.28 * 1e6'
.meas tran pass_error_uv param='outputs * 1e6'
.meas tran opamp_residual_uv param='inputs * 1e6'
.meas tran storage_output_mv param='storage_output * 1e3'
.meas tran stored_mv param='stored_before * 1e3'
.meas tran switch_step_uv param='(stored_after - stored_before) * 1e6'
.end
