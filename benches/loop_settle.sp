loop_settle: both loops from power-up, settling, common mode, VCMI, first transfers and passes
.include ../circuits/comparator.sp
.include ../circuits/ladder.sp

* Supplies and references
* The run starts from rest with the supply ramping in 100 ns, as at power-up. Reset is held for
* reset_us, the start-up time, then the product's conversion follows: ten periods of TRACK with
* offset storage in periods 1 to 8, FIRST in period 10 high, and the measured half period in
* period 10 low, which is stretched by 1 us to give the final values. Every other reading of that
* half falls before the clock edge that the stretch removes, so up to then the run is an unstretched
* one. Two ordinary half periods follow the stretch, so that both capacitor sets of both loops
* make one ordinary pass.
.param vdd=1.2 reset_us=3 stretch=1u
.param start={reset_us*1e-6}
.csparam start={reset_us*1e-6}
.csparam stretch={stretch}
vdd vddsource 0 pwl(0 0 100n {vdd})
rdd vddsource vdd 0.5
vcm cmsource 0 {vdd/2}
rcm cmsource vcm 100
ccm vcm 0 100p
vrefp refpsource 0 {vdd/2 + 0.25}
rrefp refpsource vrefp 100
crefp vrefp 0 100p
vrefn refnsource 0 {vdd/2 - 0.25}
rrefn refnsource vrefn 100
crefn vrefn 0 100p

* Inputs
* x = 0.26 of full scale in the main loop: FIRST gives 0.13 V, d1 = +1 then sends the residue to
* -0.24 V, a step of 0.74 R, next to the largest that the thresholds allow, while the reference
* loop makes its first transfer to R/2 in the same half period. Two more signal loops take FIRST
* at +0.984 and -0.984 of full scale, the ends that adc_dc converts.
vinp inpsource 0 {vdd/2 + 0.065}
rinp inpsource vinp 100
cinp vinp 0 20p
vinn innsource 0 {vdd/2 - 0.065}
rinn innsource vinn 100
cinn vinn 0 20p
vhighp highpsource 0 {vdd/2 + 0.246}
rhighp highpsource highp 100
chighp highp 0 20p
vhighn highnsource 0 {vdd/2 - 0.246}
rhighn highnsource highn 100
chighn highn 0 20p

* Clock
* A gate holds the clock low from period 10 low for stretch more, and the clock then runs on.
vpulse pulse 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vgate gate 0 pwl(0 1 {start+5.4u} 1 {start+5.401u} 0 {start+5.5u+stretch-1n} 0 {start+5.5u+stretch} 1)
bclock clocksource 0 v={v(pulse) * v(gate)}
rclock clocksource clk 50

* Modes as the sequencer drives them
* Reset ends at the rising edge at start; each mode changes 1 ns after its edge.
vtrack tracksource 0 pwl(0 {vdd} {start+5.001u} {vdd} {start+5.002u} 0)
vaz azsource 0 pwl(0 0 {start+0.501u} 0 {start+0.502u} {vdd} {start+4.501u} {vdd} {start+4.502u} 0)
vfirst firstsource 0 pwl(0 0 {start+5.001u} 0 {start+5.002u} {vdd} {start+5.251u} {vdd} {start+5.252u} 0)
vconv convsource 0 pwl(0 0 {start+5.251u} 0 {start+5.252u} {vdd})
* Decisions
* The comparators decide but their outputs are not used. Each decision is set 5 ns after its edge,
* while the next amplify phase is still off. The main loop takes d = +1, -1, 0 in its three
* passes and its twin d = 0, +1, 0, which keeps every residue within the input range.
vhigh highsource 0 pwl(0 0 {start+5.255u} 0 {start+5.256u} {vdd} {start+5.505u+stretch} {vdd}
+ {start+5.506u+stretch} 0)
vlow lowsource 0 pwl(0 0 {start+5.505u+stretch} 0 {start+5.506u+stretch} {vdd}
+ {start+5.755u+stretch} {vdd} {start+5.756u+stretch} 0)
vtwinhigh twinhighsource 0 pwl(0 0 {start+5.505u+stretch} 0 {start+5.506u+stretch} {vdd}
+ {start+5.755u+stretch} {vdd} {start+5.756u+stretch} 0)
rtrack tracksource track 100
raz azsource az 100
rfirst firstsource first 100
rconv convsource conv 100
rhigh highsource high 100
rlow lowsource low 100
rtwinhigh twinhighsource twinhigh 100
rtwinlow twinlow 0 100
rzero zero 0 100

* Both loops as in adc_core, with both comparators, the ladder and adc_core's wire loads
xbias vdd 0 ibsig ibref ibhigh iblow vcmi bias
xladder vdd 0 vrefp vrefn zero thp thn ladder
xclock clk track first conv zero ck1 ck2 hc hce hf hfe lc lce ln lne lf lfe trk trke ctrk cpre clat vdd 0 clkgen
xsigamp vdd 0 ssumn ssump soutp soutn vcm ibsig az ck1 ck2 ota
xsigcore ssump ssumn soutp soutn vinp vinn vinp vinn soutp soutn routp routn soutp soutn vcm vcm vcm vcmi
+ hc hce hf hfe lc lce trk trke high low vdd 0 sccore
xrefamp vdd 0 rsumn rsump routp routn vcm ibref az ck1 ck2 ota
xrefcore rsump rsumn routp routn vrefp vrefn vcm vcm vcm vcm vcm vcm vcm vcm routp routn vcm vcmi
+ ln lne lf lfe hc hce trk trke 0 0 vdd 0 sccore
xhigh vdd 0 soutp soutn thp thn vcmi ibhigh ctrk cpre clat dhigh comparator
xlow vdd 0 soutn soutp thp thn vcmi iblow ctrk cpre clat dlow comparator
cdhigh dhigh 0 10f
cdlow dlow 0 10f
cw1 ssump 0 10f
cw2 ssumn 0 10f
cw3 rsump 0 10f
cw4 rsumn 0 10f
cw5 soutp 0 40f
cw6 soutn 0 40f
cw7 routp 0 80f
cw8 routn 0 80f

* Twin of the signal loop
* The same input with d = 0 in the first pass, with comparators of its own on the same ladder and
* a reference loop of its own. A reference loop's pass gain moves with the signal loops that it
* drives (0.04% at tt with both twins on one), so each twin drives its own, loaded as in a
* conversion with its decisions. A bias cell of its own feeds the twin as the main bias cell feeds
* the main loops, so neither side loads the other's VCMI.
xbiastwin vdd 0 ibtwin ibsecond ibtwinhigh ibtwinlow vcmitwin bias
xsecondamp vdd 0 qsumn qsump qoutp qoutn vcm ibsecond az ck1 ck2 ota
xsecondcore qsump qsumn qoutp qoutn vrefp vrefn vcm vcm vcm vcm vcm vcm vcm vcm qoutp qoutn vcm vcmitwin
+ ln lne lf lfe hc hce trk trke 0 0 vdd 0 sccore
cw21 qsump 0 10f
cw22 qsumn 0 10f
cw23 qoutp 0 80f
cw24 qoutn 0 80f
xtwinamp vdd 0 tsumn tsump toutp toutn vcm ibtwin az ck1 ck2 ota
xtwincore tsump tsumn toutp toutn vinp vinn vinp vinn toutp toutn qoutp qoutn toutp toutn vcm vcm vcm vcmitwin
+ hc hce hf hfe lc lce trk trke twinhigh twinlow vdd 0 sccore
xtwinhigh vdd 0 toutp toutn thp thn vcmitwin ibtwinhigh ctrk cpre clat dtwinhigh comparator
xtwinlow vdd 0 toutn toutp thp thn vcmitwin ibtwinlow ctrk cpre clat dtwinlow comparator
cdtwinhigh dtwinhigh 0 10f
cdtwinlow dtwinlow 0 10f
cw17 tsump 0 10f
cw18 tsumn 0 10f
cw19 toutp 0 40f
cw20 toutn 0 40f

* Signal loops for the end points
* Their own bias cell feeds them. They decide d = 0 and never take the reference, which FIRST does
* not use, so they leave the reference loop's load as in adc_core.
xbiasend vdd 0 ibplus ibminus ibspare3 ibspare4 vcmiend bias
rspare3 ibspare3 0 40k
rspare4 ibspare4 0 40k
xplusamp vdd 0 psumn psump poutp poutn vcm ibplus az ck1 ck2 ota
xpluscore psump psumn poutp poutn highp highn highp highn poutp poutn vcm vcm poutp poutn vcm vcm vcm vcmiend
+ hc hce hf hfe lc lce trk trke 0 0 vdd 0 sccore
xminusamp vdd 0 msumn msump moutp moutn vcm ibminus az ck1 ck2 ota
xminuscore msump msumn moutp moutn highn highp highn highp moutp moutn vcm vcm moutp moutn vcm vcm vcm vcmiend
+ hc hce hf hfe lc lce trk trke 0 0 vdd 0 sccore
cploadp poutp 0 200f
cploadn poutn 0 200f
cmloadp moutp 0 200f
cmloadn moutn 0 200f
cw9 psump 0 10f
cw10 psumn 0 10f
cw11 msump 0 10f
cw12 msumn 0 10f
cw13 poutp 0 40f
cw14 poutn 0 40f
cw15 moutp 0 40f
cw16 moutn 0 40f

* VCMI's own level
* A third bias cell with no load on VCMI gives the DC level that VCMI is judged against.
xbiasidle vdd 0 ibspare5 ibspare6 ibspare7 ibspare8 vcmiidle bias
rspare5 ibspare5 0 40k
rspare6 ibspare6 0 40k
rspare7 ibspare7 0 40k
rspare8 ibspare8 0 40k

* Measurement instant
* An ideal line, matched at both ends, delays a copy of the low-half phase by 230 ns at half its
* swing, so the residues are read 230 ns after the amplify phase starts at any corner's delays.
bcopy lccopy 0 v={v(lc)}
rsend lccopy lcline 1k
tdelay lcline 0 lcdelayed 0 z0=1k td=230n
rterm lcdelayed 0 1k

* Observed quantities
bsignal signal 0 v={v(soutp) - v(soutn)}
btwin twin 0 v={v(toutp) - v(toutn)}
breference reference 0 v={v(routp) - v(routn)}
bsecond second 0 v={v(qoutp) - v(qoutn)}
binput input 0 v={v(vinp) - v(vinn)}
bplus plus 0 v={v(poutp) - v(poutn)}
bplusin plusin 0 v={v(highp) - v(highn)}
bminus minus 0 v={v(moutp) - v(moutn)}
bfull full 0 v={v(vrefp) - v(vrefn)}
bsigcm sigcm 0 v={abs((v(soutp) + v(soutn))/2 - v(vcm))}
brefcm refcm 0 v={abs((v(routp) + v(routn))/2 - v(vcm))}
bpluscm pluscm 0 v={abs((v(poutp) + v(poutn))/2 - v(vcm))}
bminuscm minuscm 0 v={abs((v(moutp) + v(moutn))/2 - v(vcm))}
bvcmidev vcmidev 0 v={abs(v(vcmi) - v(vcmiidle))}
bvcmienddev vcmienddev 0 v={abs(v(vcmiend) - v(vcmiidle))}

* The step is held to 0.5 ns. With steps of up to 5 ns the tt run stopped with 'timestep too
* small' 17 ns after a clock edge, where the clock generator's delay lines cross their inverters'
* thresholds.
.option method=gear klu
.save v(signal) v(twin) v(reference) v(second) v(lcdelayed) v(input) v(plus) v(plusin) v(minus) v(full)
.save v(ctrk) v(xsigcore.atv) v(xsigcore.btv)
.save v(sigcm) v(refcm) v(pluscm) v(minuscm) v(vcmidev) v(vcmienddev) v(lc) v(vdd)
.tran 5n {start+6u+stretch-0.2n} 0 0.5n uic

.control
run

* Settling, 230 ns into the measured half period
* If the phase starts more than 19.5 ns after its edge, the edge that ends it comes before 230 ns.
* The residues are then read 0.5 ns before that edge, where the next set samples them, so the
* loop is held to the time it really has.
let half_edge = start + 5.5e-6
meas tran supply find v(vdd) at=$&start
let vdd_half = supply/2
meas tran phase_start when v(lc)=$&vdd_half rise=1 from=$&start
meas tran delayed when v(lcdelayed)=0.3 rise=1 from=$&start
let read_at = delayed
if read_at > half_edge - 0.5e-9
  let read_at = half_edge - 0.5e-9
end
meas tran sig_short find v(signal) at=$&read_at
meas tran ref_short find v(reference) at=$&read_at

* FIRST at the three inputs, just before its edge
let first_end = start + 5.25e-6 - 0.5e-9
meas tran first_out find v(signal) at=$&first_end
meas tran first_in find v(input) at=$&first_end
meas tran plus_out find v(plus) at=$&first_end
meas tran plus_in find v(plusin) at=$&first_end
meas tran minus_out find v(minus) at=$&first_end

* Common mode at the end of each amplify phase
let half_end = half_edge - 0.5e-9
meas tran cm_first find v(sigcm) at=$&first_end
meas tran cm_plus find v(pluscm) at=$&first_end
meas tran cm_minus find v(minuscm) at=$&first_end
meas tran cm_signal find v(sigcm) at=$&half_end
meas tran cm_reference find v(refcm) at=$&half_end

* VCMI where top plates open: the end of TRACK, of FIRST and of the measured half period
let track_end = start + 5e-6
let first_edge = start + 5.25e-6
meas tran vcmi_track find v(vcmidev) at=$&track_end
meas tran vcmi_first find v(vcmidev) at=$&first_edge
meas tran vcmi_half find v(vcmidev) at=$&half_edge
meas tran vcmiend_track find v(vcmienddev) at=$&track_end
meas tran vcmiend_first find v(vcmienddev) at=$&first_edge

* Final values at the end of the stretched half period
let long_end = start + 5.5e-6 + stretch - 10e-9
meas tran sig_long find v(signal) at=$&long_end
meas tran ref_long find v(reference) at=$&long_end
meas tran full_scale find v(full) at=$&long_end
meas tran cm_signal_long find v(sigcm) at=$&long_end
meas tran cm_reference_long find v(refcm) at=$&long_end

* Residue switches against the sampling set's top plates
* The comparators' residue switches must open after the top plates of the set that samples the
* residue, here set B at the end of FIRST and set A at the end of the first pass.
let first_edge_from = start + 5.25e-6 - 1e-9
let pass_edge_from = start + 5.5e-6 + stretch - 1e-9
meas tran top_first when v(xsigcore.btv)=$&vdd_half fall=1 from=$&first_edge_from
meas tran release_first when v(ctrk)=$&vdd_half fall=1 from=$&first_edge_from
meas tran top_pass when v(xsigcore.atv)=$&vdd_half fall=1 from=$&pass_edge_from
meas tran release_pass when v(ctrk)=$&vdd_half fall=1 from=$&pass_edge_from
let release_gap = vector(2)
let release_gap[0] = release_first - top_first
let release_gap[1] = release_pass - top_pass
let release_after_top_ns = 1e9 * vecmin(release_gap)

* Figures
let lsb = 1/1024
let settle_ns = 1e9*(read_at - phase_start)
let sig_first_err_lsb = abs(sig_short - sig_long) / lsb
let ref_first_err_lsb = abs(ref_short - ref_long) / lsb
let sig_residue_mv = sig_long * 1000
let ref_residue_mv = ref_long * 1000
let cm = vector(7)
let cm[0] = cm_first
let cm[1] = cm_plus
let cm[2] = cm_minus
let cm[3] = cm_signal
let cm[4] = cm_reference
let cm[5] = cm_signal_long
let cm[6] = cm_reference_long
let out_cm_mv = 1000 * vecmax(cm)
let deviation = vector(5)
let deviation[0] = vcmi_track
let deviation[1] = vcmi_first
let deviation[2] = vcmi_half
let deviation[3] = vcmiend_track
let deviation[4] = vcmiend_first
let vcmi_dev_mv = 1000 * vecmax(deviation)
let reference_gain = ref_long / (full_scale / 2)
let gain = vector(3)
let gain[0] = first_out / first_in
let gain[1] = plus_out / plus_in
let gain[2] = minus_out / (-plus_in)
let transfer = vector(4)
let transfer[0] = abs(reference_gain - 1)
let transfer[1] = abs(gain[0] - 1)
let transfer[2] = abs(gain[1] - 1)
let transfer[3] = abs(gain[2] - 1)
let first_transfer_err_pct = 100 * vecmax(transfer)
let first_ratio_err_pct = 100 * vecmax(abs(gain / reference_gain - 1))
let reference_gain_pct = 100 * reference_gain
let first_gain_pct = 100 * gain[0]
let plus_gain_pct = 100 * gain[1]
let minus_gain_pct = 100 * gain[2]
print release_after_top_ns
print sig_first_err_lsb ref_first_err_lsb settle_ns sig_residue_mv ref_residue_mv out_cm_mv vcmi_dev_mv
print first_transfer_err_pct first_ratio_err_pct reference_gain_pct first_gain_pct plus_gain_pct minus_gain_pct

* Passes
* Each residue is read 0.5 ns before the edge that ends its half period, where the next set
* samples it, and the stretched half also at its own ordinary edge. The first and third passes
* run on the signal loop's set B, the second on its set A. The reference loop's next passes run
* on its set B and then its set A.
let at_edge = vector(4)
let at_edge[0] = start + 5.25e-6 - 0.5e-9
let at_edge[1] = start + 5.5e-6 - 0.5e-9
let at_edge[2] = start + 5.75e-6 + stretch - 0.5e-9
let at_edge[3] = start + 6e-6 + stretch - 0.5e-9
let stretch_end = start + 5.5e-6 + stretch - 0.5e-9
let main_res = vector(4)
let twin_res = vector(4)
let refer_res = vector(4)
let second_res = vector(4)
let read_time = at_edge[0]
meas tran main_read0 find v(signal) at=$&read_time
meas tran twin_read0 find v(twin) at=$&read_time
meas tran refer_read0 find v(reference) at=$&read_time
meas tran second_read0 find v(second) at=$&read_time
let main_res[0] = main_read0
let twin_res[0] = twin_read0
let refer_res[0] = refer_read0
let second_res[0] = second_read0
let read_time = at_edge[1]
meas tran main_read1 find v(signal) at=$&read_time
meas tran twin_read1 find v(twin) at=$&read_time
meas tran refer_read1 find v(reference) at=$&read_time
meas tran second_read1 find v(second) at=$&read_time
let main_res[1] = main_read1
let twin_res[1] = twin_read1
let refer_res[1] = refer_read1
let second_res[1] = second_read1
let read_time = at_edge[2]
meas tran main_read2 find v(signal) at=$&read_time
meas tran twin_read2 find v(twin) at=$&read_time
meas tran refer_read2 find v(reference) at=$&read_time
meas tran second_read2 find v(second) at=$&read_time
let main_res[2] = main_read2
let twin_res[2] = twin_read2
let refer_res[2] = refer_read2
let second_res[2] = second_read2
let read_time = at_edge[3]
meas tran main_read3 find v(signal) at=$&read_time
meas tran twin_read3 find v(twin) at=$&read_time
meas tran refer_read3 find v(reference) at=$&read_time
meas tran second_read3 find v(second) at=$&read_time
let main_res[3] = main_read3
let twin_res[3] = twin_read3
let refer_res[3] = refer_read3
let second_res[3] = second_read3
meas tran main_sampled find v(signal) at=$&stretch_end
meas tran twin_sampled find v(twin) at=$&stretch_end
meas tran refer_sampled find v(reference) at=$&stretch_end
meas tran second_sampled find v(second) at=$&stretch_end

* Each reference loop's pass gain on each set, P2/P1 on set B and P3/P2 on set A. P1 is the
* first transfer as the stretch leaves it, which is what set B samples.
let gain_b = refer_res[2] / refer_sampled
let gain_a = refer_res[3] / refer_res[2]
let second_b = second_res[2] / second_sampled
let second_a = second_res[3] / second_res[2]

* Each signal residue against twice its reference loop's gain on the same set times its own last
* residue less its decision times the reference it took. An error e after pass k is e/2^k at the
* input.
let main_error = vector(3)
let main_error[0] = main_res[1] - 2*gain_b*(main_res[0] - refer_res[1])
let main_error[1] = main_res[2] - 2*gain_a*(main_sampled + refer_res[2])
let main_error[2] = main_res[3] - 2*gain_b*main_res[2]
let twin_error = vector(3)
let twin_error[0] = twin_res[1] - 2*second_b*twin_res[0]
let twin_error[1] = twin_res[2] - 2*second_a*(twin_sampled - second_res[2])
let twin_error[2] = twin_res[3] - 2*second_b*twin_res[2]
let weight = vector(3)
let weight[0] = 1/2
let weight[1] = 1/4
let weight[2] = 1/8

* Each reference loop's own pass against half the signal loop's gain with d = 0 on the same set,
* which the twin's first pass gives on set B. An error e on P1 counts as e at the input, as it
* enters the first pass twice. Set A of a reference loop is judged through the signal loop's
* second pass, which takes its gain.
let signal_gain_b = twin_res[1] / twin_res[0]
let refer_error = vector(2)
let refer_error[0] = refer_res[2] - signal_gain_b/2*refer_sampled
let refer_error[1] = second_res[2] - signal_gain_b/2*second_sampled
let pass_error = vector(3)
let pass_error[0] = vecmax(abs(main_error*weight))
let pass_error[1] = vecmax(abs(twin_error*weight))
let pass_error[2] = vecmax(abs(refer_error))
let pass_err_lsb = vecmax(pass_error) / lsb

* Step at the first decision
* The later passes count each twin's first residue in units of its own reference, so that of the
* d = 0 twin is scaled to the main loop's. The two should then differ by twice the difference of
* their FIRST outputs and by 2 P2 = 2 gain_b P1, which the later passes count as 256 codes. What
* is left is the DNL there.
let pass_step_signed_lsb = (twin_error[0]*gain_b/second_b - main_error[0]) / 2 / lsb
let pass_step_lsb = abs(pass_step_signed_lsb)
let first_change = (twin_res[1] - main_res[1]) - signal_gain_b*(twin_res[0] - main_res[0])
let first_weight = first_change / refer_res[1] / (2*gain_b)
let reference_split_uv = 1e6 * (second_res[2] - refer_res[2])
let reference_b_pct = 100 * gain_b
let reference_a_pct = 100 * gain_a
let signal_b_pct = 100 * signal_gain_b / 2
let main_pass1_lsb = main_error[0]*weight[0] / lsb
let main_pass2_lsb = main_error[1]*weight[1] / lsb
let main_pass3_lsb = main_error[2]*weight[2] / lsb
let twin_pass1_lsb = twin_error[0]*weight[0] / lsb
let twin_pass2_lsb = twin_error[1]*weight[1] / lsb
let twin_pass3_lsb = twin_error[2]*weight[2] / lsb
let reference_b_lsb = refer_error[0] / lsb
let second_b_lsb = refer_error[1] / lsb
let second_b_pct = 100 * second_b
print pass_step_lsb pass_step_signed_lsb pass_err_lsb first_weight
print reference_b_pct reference_a_pct second_b_pct signal_b_pct reference_split_uv
print main_pass1_lsb main_pass2_lsb main_pass3_lsb twin_pass1_lsb twin_pass2_lsb twin_pass3_lsb
print reference_b_lsb second_b_lsb
.endc
.end
