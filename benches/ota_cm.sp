ota_cm: output common mode of the op-amp alone from power-up, its CMFB clocked by the clock generator

* The run starts from rest with the supply ramping in 100 ns, as at power-up. The bias cell
* feeds the op-amp, and the clock generator runs with TRACK on and the other modes off, as while
* the sequencer holds reset, so only its free-running CMFB clocks move. AZ is on, so the offset
* storage pair closes a loop around the op-amp and holds its outputs together, and the inputs sit
* at VCMI as the summing-node reset holds them. The output common mode is read from 5 to 6 us,
* after the bias is up (1.54 us at ss_cold) and the CMFB has halved its error every period since.
.param vdd=1.2

* Supplies and clock
vdd vddsource 0 pwl(0 0 100n {vdd})
rdd vddsource vdd 0.5
vcm cmsource 0 pwl(0 0 100n {vdd/2})
rcm cmsource vcm 100
ccm vcm 0 100p
vclock clocksource 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clocksource clk 50

* Modes
vtrack track 0 pwl(0 0 100n {vdd})
vaz az 0 pwl(0 0 100n {vdd})

* Op-amp, bias cell and clock generator
xbias vdd 0 ibias spare1 spare2 spare3 vcmi bias
xclock clk track 0 0 0 ck1 ck2 hc hce hf hfe lc lce ln lne lf lfe trk trke ctrk cpre clat vdd 0 clkgen
xamp vdd 0 vcmi vcmi outp outn vcm ibias az ck1 ck2 ota

* Output load, each side
* The signal loop's sampling set, Ca and Cb to its top plate at VCMI, both comparators' 100 fF
* input capacitors and 50 fF of wire, about 1.3 pF
xsamplep outp vcmi cap_cmim w=25.82u l=25.82u
xcomparatorhp outp 0 cap_cmim w=8.16u l=8.16u
xcomparatorlp outp 0 cap_cmim w=8.16u l=8.16u
cwirep outp 0 50f
xsamplen outn vcmi cap_cmim w=25.82u l=25.82u
xcomparatorhn outn 0 cap_cmim w=8.16u l=8.16u
xcomparatorln outn 0 cap_cmim w=8.16u l=8.16u
cwiren outn 0 50f

bcommon common 0 v={abs((v(outp) + v(outn))/2 - v(vcm))}

.option method=gear klu
.tran 5n 6.01u 0 2n uic

.control
save v(common)
run

* Common mode 0.5 ns before each clock edge from 5 to 6 us
let common_worst = 0
let edge = 0
while edge < 5
  let common_at = 5e-6 + edge * 0.25e-6 - 0.5e-9
  meas tran common_reading find v(common) at=$&common_at
  if common_reading > common_worst
    let common_worst = common_reading
  end
  let edge = edge + 1
end
let ota_cm_mv = 1000 * common_worst
print ota_cm_mv
.endc
.end
