adc_dc: two conversions of the whole converter back to back from rest
* benches/adc_dc.py runs this deck for each pair of inputs, behind the corner's models, the cells
* and circuits/adc_core.sp, and sets the parameters below.

* Run
* input is the differential input in volts of the first conversion after power-up and
* second_input that of the next. power=1 runs the second conversion to its end and measures the
* supply power over it. The reset is released at the first rising clock edge after reset_us, so it
* is held at least that long.
.param vdd=1.2 reset_us=3 input=-0.492 second_input=0.492 power=0
.param start_us='ceil(2 * reset_us) / 2'

* Supplies and references
* Everything ramps from 0 in 100 ns, as at power-up. VREFP, VREFN and VCM come through 100 ohm with
* 100 pF, as an on-chip buffer would give them.
vdd vddsource 0 pwl(0 0 100n {vdd})
rdd vddsource vdd 0.5
vcm cmsource 0 pwl(0 0 100n {vdd/2})
rcm cmsource vcm 100
ccm vcm 0 100p
vrefp refpsource 0 pwl(0 0 100n {vdd/2 + 0.25})
rrefp refpsource vrefp 100
crefp vrefp 0 100p
vrefn refnsource 0 pwl(0 0 100n {vdd/2 - 0.25})
rrefn refnsource vrefn 100
crefn vrefn 0 100p

* Clock
vclock clocksource 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clocksource clk 50

* Inputs
* The input changes in period 18 of the first conversion, after its code is made and before the
* second conversion tracks.
vinp inpsource 0 pwl(0 0 100n {vdd/2 + input/2} {(start_us + 9.2) * 1u} {vdd/2 + input/2}
+ {(start_us + 9.21) * 1u} {vdd/2 + second_input/2})
vinn innsource 0 pwl(0 0 100n {vdd/2 - input/2} {(start_us + 9.2) * 1u} {vdd/2 - input/2}
+ {(start_us + 9.21) * 1u} {vdd/2 - second_input/2})
rinp inpsource vinp 100
cinp vinp 0 20p
rinn innsource vinn 100
cinn vinn 0 20p

* Sequencer
* Reset falls 1 ns after a rising edge, so period 0 of the first conversion starts at start_us and
* its code is valid from period 16, 8 us later.
vreset resetsource 0 pwl(0 {vdd} {start_us * 1u + 1n} {vdd} {start_us * 1u + 2n} 0)
.model tobit adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model tovolt dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
.model sequencer d_cosim simulation="ivlng" sim_args=["./sequencer_cosim.vvp"]
abits [clk resetsource dh dl] [dclock dreset dhigh dlow] tobit
aseq [dclock dreset dhigh dlow] [dtrack dautozero dfirst dconvert dzero dvalid
+ dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] sequencer
amodes [dtrack dautozero dfirst dconvert dzero] [trackd autozerod firstd convertd zerod] tovolt
acode [dvalid dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] tovolt
rtrack trackd track 100
raz autozerod az 100
rfirst firstd first 100
rconvert convertd convert 100
rzero zerod zero 100

* Converter
xadc vdd 0 vinp vinn vrefp vrefn vcm clk track az first convert zero dh dl adc_core

* Code readout
* A strobe counts only when every code bit sits at a rail, so an unknown bit loses its strobe
* and the measures that need it fail the run.
bcode code 0 v={(v(code9) > vdd/2) * 512 + (v(code8) > vdd/2) * 256 + (v(code7) > vdd/2) * 128
+ + (v(code6) > vdd/2) * 64 + (v(code5) > vdd/2) * 32 + (v(code4) > vdd/2) * 16 + (v(code3) > vdd/2) * 8
+ + (v(code2) > vdd/2) * 4 + (v(code1) > vdd/2) * 2 + (v(code0) > vdd/2)}
bknown known 0 v={(v(valid) > vdd/2) * (abs(v(code9) - vdd/2) > 0.4 * vdd) * (abs(v(code8) - vdd/2) > 0.4 * vdd)
+ * (abs(v(code7) - vdd/2) > 0.4 * vdd) * (abs(v(code6) - vdd/2) > 0.4 * vdd) * (abs(v(code5) - vdd/2) > 0.4 * vdd)
+ * (abs(v(code4) - vdd/2) > 0.4 * vdd) * (abs(v(code3) - vdd/2) > 0.4 * vdd) * (abs(v(code2) - vdd/2) > 0.4 * vdd)
+ * (abs(v(code1) - vdd/2) > 0.4 * vdd) * (abs(v(code0) - vdd/2) > 0.4 * vdd)}

* Output common modes
* The larger deviation of the two op-amps' output common modes from VCM
bcommon common 0 v={max(abs((v(xadc.soutp) + v(xadc.soutn))/2 - v(vcm)),
+ abs((v(xadc.routp) + v(xadc.routn))/2 - v(vcm)))}

* Solver
* The sparse KLU solver makes a run of this size about three times faster. The step is held to
* 2 ns: with the 5 ns default one run of the extracted converter stopped with 'timestep too small'
* 58 ns into the supply ramp.
.option method=gear klu
.csparam start_us={start_us}
.csparam power={power}
.csparam supply={vdd}

* Codes, common mode and power
* Each code is read 250 ns into its valid strobe, because a reading at the strobe's own edge
* interpolates between the old and the new code. A missing strobe leaves its measure undefined,
* and the line that prints the code then fails. The run ends 50 ns after the second reading, or
* at the end of the second conversion where it measures power.
.control
save v(code) v(known) v(common) i(vdd)
let start = start_us * 1e-6
let read1 = start + 8.25e-6
let read2 = start + 18.25e-6
let window = start + 7.9e-6
let window2 = start + 17.9e-6
let second = start + 10e-6
let finish = start + 20e-6
if power > 0.5
  tran 5n $&finish 0 2n uic
else
  let stop = read2 + 50e-9
  tran 5n $&stop 0 2n uic
end
meas tran strobe1 when v(known)=0.5 rise=1 from=$&window to=$&read1
meas tran sample1 find v(code) at=$&read1
meas tran rail1 find v(known) at=$&read1
meas tran strobe2 when v(known)=0.5 rise=1 from=$&window2 to=$&read2
meas tran sample2 find v(code) at=$&read2
meas tran rail2 find v(known) at=$&read2
let code1 = sample1 + 0 * strobe1
let known1 = rail1
let code2 = sample2 + 0 * strobe2
let known2 = rail2
print code1 known1 code2 known2

* Common mode at the end of each half period from FIRST (half period 20) to the one whose
* residue takes the last decision (29), in both conversions, 0.5 ns before the clock edge
let common_worst = 0
let conversion = 0
while conversion < 2
  let half = 20
  while half < 30
    let common_at = start + conversion * 10e-6 + (half + 1) * 0.25e-6 - 0.5e-9
    meas tran common_reading find v(common) at=$&common_at
    if common_reading > common_worst
      let common_worst = common_reading
    end
    let half = half + 1
  end
  let conversion = conversion + 1
end
let cm_dev_mv = 1000 * common_worst
print cm_dev_mv

if power > 0.5
  meas tran supply_current avg i(vdd) from=$&second to=$&finish
  let power_mw = -supply_current * supply * 1000
  print power_mw
end
.endc
.end
