Design failures
===============

Each entry is a failure met while building the converter, its cause and its fix.

Clock generator phases in the wrong half period
-----------------------------------------------
The first clock generator gave the high-half phases in the low half. Each delay line had an
inverter before its rppd and two after it, an odd count, so every delayed tap was the inverse of
the clock. The resistors are now driven straight from the clock buffer, with two inverters after
each RC, and a transient of the clock generator with the sequencer puts FIRST, the gated phases
and the comparator strobes in the half periods of the timing table.

Sequencer counted two periods for one
-------------------------------------
Through d_cosim the sequencer first stepped its period counter on both clock edges. The bench's
adc_bridge had a band between in_low and in_high, and an input inside it reaches Icarus as x,
so 0 to x to 1 made two rising edges. The bridges now switch at one level, vdd/2.

Whole-converter operating point
-------------------------------
The operating point of adc_core failed in gmin and source stepping, and in one bench fell back
to a transient operating point. The capacitor plates that no switch holds at the start float,
and the beta multiplier needs guidance to its live state. The whole-converter benches now start
from rest with the supply ramping in 100 ns (uic), as at power-up, and the bias start-up circuit
brings the core up within the first microsecond.

Capacitor sets tied to the input
--------------------------------
After sccore was split into a side cell and a track cell, both loops railed in FIRST. The new
internal nets of set A were named tap and tan, which ngspice reads as the ports TAP and TAN, so
the top plates of set A sat on the input. The nets now carry names such as ap_top, and every
subcircuit was checked for an internal net whose name equals a port in another case.

Common-mode feedback slow from power-up
---------------------------------------
From an operating point with the CMFB control node at zero, the op-amp outputs sat 0.4 V above
VCM and took more than 2 us to come down. The control node had no DC path and carried the gates
of the CMFB sinks, about 2 pF, against 100 fF of sense and 50 fF of refresh capacitance. Moving it
by the 0.3 V it needs took tens of refresh periods, and the outputs could not pull it through the
sense capacitors, which divided their swing by twenty. The first benches started that node near
its settled level with .ic, which left the sense capacitors' charge wrong, so the common mode
still sat 50 to 80 mV high at tt when FIRST began. The CMFB now drives two small devices of its
own (10u/1u, 20 um2 of gate for both sides) at 10 uA of the 50 uA folding current, the refresh
capacitors equal the sense capacitors (100 fF), and the refresh voltage comes from a diode made of
half a CMFB device at half its current. The outputs now pull the control node to its working level
at once, and each refresh period halves what is left. In the sign-off run, loop_settle, run
from rest with no .ic, puts each output common mode within 3.8 mV of VCM at every amplify phase
it watches at ss_hot and ss_cold, but 20.4 mV from it at ff_cold, which the next entry mends.

Common mode 20 mV high at ff_cold
---------------------------------
After the CMFB above, loop_settle read 20.4 mV of output common mode at ff_cold against the 20 mV
row (schematic). A copy of the offset-storage network with chosen CMFB switches made ideal split
it up. With all sixteen ideal the common mode was 4.8 mV, the CMFB's static error, and with only
the CK2 switches ideal 3.8 mV, so about 13 mV came from the sharing switches. Those on the
discharge side sit at the CMFB reference, 0.30 to 0.38 V, where the PMOS half of each gate is
off and the NMOS channel charge, 2.5u wide, is not cancelled. It lands on the control node and
the refresh plates every period. The discharge-side switches are now 0.3u/0.6u, which still share
100 fF in under a nanosecond, and the VCM and output side keeps 2.5u/5u for its 5 ns switch RC.
In the sign-off run of commit c52de74, with ota and sccore extracted and the storage path of the
second offset attempt below, loop_settle reads 5.6, 1.9, 6.5 and 13.8 mV at tt, ss_hot, ss_cold
and ff_cold.

Simulation time of the whole converter
--------------------------------------
A transient of adc_core ran at about 100 s for each microsecond on one core, which would put
the eight conversions of adc_dc far beyond the CI budget. The accounting showed 90% of the time
in device evaluation (PSP through OSDI, about 10 us a device and iteration) and about 3,500 time
points a microsecond in the conversion window. KLU made it three times faster. The clock
generator now runs its delays, phases and comparator strobes only in the conversion window
(FIRST, CONV and ZERO, which the sequencer holds for one half period after the last decision),
which leaves the comparators at rest through TRACK and idle. Only the CMFB clocks keep running.

Timestep too small at reltol 1e-3
---------------------------------
With reltol = 1e-3 the whole-converter runs stopped with 'timestep too small' 17 to 19 ns after a
clock edge, where the sampling phases open, and at 3 ns, where the main phases close. At the
reltol = 1e-4 the same runs pass, so the benches keep 1e-4 and pay for it in time.

CMFB gated with the phases
--------------------------
Gating the CMFB clocks with the conversion window, to save simulation time, let the op-amp output
common mode drift 70 mV below VCM through TRACK. The CMFB clocks run free again, from their own
3 ns non-overlap delay.

Sequencer bench inputs on code edges
------------------------------------
Two inputs of the sequencer bench, +-0.25 of full scale, sit exactly on code transitions, where
the ideal quantiser's answer depends on the last residue being zero. They were replaced by
inputs 0.1 LSB away from the edges before the bench was first committed.

Codes read between two codes
----------------------------
The first sign-off run reported 72.8 LSB at tt, with codes such as 80.5 and 654.5. adc_dc read
each code where its strobe crossed half scale, and the strobe and the code bits change at the same
clock edge, so the reading interpolated between the last code and the new one. The conversions
themselves were right: at ss_hot, where every reading happened to fall after the change, the run
gave whole codes and 0.90 LSB. The bench now reads each code 250 ns into its strobe and still
fails the run when a strobe is missing or a bit is unknown.

Low-half phases on through TRACK after power-up
------------------------------------------------
In loop_settle at ss_cold both loops came out about 37% short (P = 157 mV instead of 250 mV,
FIRST 82 mV for a 130 mV input), and the first conversion of adc_dc clipped to code 0. The first
reading blamed the mid-rail switches and then the common mode, but with the CMFB mended and the
common mode within 9 mV the loss stayed. Saving the switch drivers showed set A's sampling switch
on through the whole of TRACK, so the bottom plates sat between the input and the op-amp output.
Outside the conversion window the low-half phase lm rests high, and the latch that enables lc,
clocked by lm alone, kept whatever state it powered up in. At ss_cold it came up set, and lc ran
through TRACK in both loops. The first conversion of the first build failed this way and the
later ones did not, because the first conversion window writes the latch. The latch's gate is
now lm and the window together, so the latch follows conv (low) until the window opens. With
this, loop_settle at ss_cold gives FIRST 129.5 mV for 130 mV and P = 248.9 mV (schematic).

Phase margin above 360 degrees
------------------------------
ota_stb took the margin as 180 degrees plus the continuous phase at the crossover. On an early
draft of the op-amp layout the continuous phase started a whole turn away and the bench printed
pm_deg = 408, which passed the 55 degree row. The crossover phase is now taken into (-360, 0]
degrees before the margin is formed, so that layout gives 48 degrees and fails.

Common mode shifted by junction leakage in ota_stb
--------------------------------------------------
With the wider CMFB switches, ota_stb's gain at the swing edge at ss_hot fell from 43.5 to 31.9
dB. The bench held the CMFB control node to its ideal level through 1 Gohm, and the switches'
junction leakage at 85 C across that resistor put the output common mode 72 mV low. The real
refresh cancels such leakage every period. The bench now holds that node through 10 Mohm, which
still sits far below the CMFB loop's crossover, and the edge gain is back at 43.5 dB.

Stretched phase ending on a clock edge
--------------------------------------
loop_settle's stretched run first went on past the clock edge that ends the stretch, and at
ss_cold and ff_cold it stopped there with 'timestep too small', after its figures had been read.
ngspice's error voided the run all the same. The stretched run now ends 2 ns before that edge.

Drawn signal loop off in common mode and transfer
-------------------------------------------------
The first drawing of ota and sccore is clean in DRC and LVS, but simulated extracted the loops
go wrong where the schematic is fine. loop_settle with both cells extracted puts the output common
mode 51 to 99 mV off VCM, FIRST and P 16 to 35% short, and the signal loop's settling at ss_hot
at 0.60 LSB, and adc_dc on it converts the lowest input to code 0. The extracted netlists show why:
switch-drive nets run beside the summing nodes (SUMN to bmid 11.9 fF, SUMP to atop 11.1 fF), the
top plates of the two sets and sides couple unequally (an_top to bn_top 36 fF, ap_top to bp_top
4 fF), and the CMFB's refresh plates and storage nodes pick up clock and AZ lines on one side only
(ck2b to dischargea 12.4 fF, OUTP to storep 12.2 fF against 1.3 fF on the n side). A mirrored
redraw with shielded high-impedance nets brought every p and n pair within 0.7 fF and the worst
drive-to-sensitive coupling to 1.6 fF, but still left the common mode 30 mV off at tt.

That rest came from the CMFB, found by putting the redraw's devices without their wiring, and then
its full extraction, into a short copy of the loop bench at tt. The redraw had split the CMFB
sinks into 2.5 um fingers against the schematic's 5 um, and narrow-width effects gave them 10%
less current at the same gate voltage, so the control node settled 11.6 mV above the reference
diode instead of 0.2 mV. The 53 fF of wiring on each refresh plate then multiplied that error at
the outputs by about 1 + 53/100. The sinks and the storage pair are now drawn with the
schematic's finger widths, and the control node, the refresh plates and their feeds cross the
rows through via stacks of their own, so their wiring fell to 41, 18 and 16 fF. The drawn
ota and sccore are now what every bench of signoff/adc.toml simulates, extracted.

Solver stops at the clock generator's delay taps
------------------------------------------------
loop_settle's tt run stopped with 'timestep too small' 17 ns after the edge that ends its measured
half, and a variant of the bench stopped the same way at ff_cold 13 ns into that half. The stop is
repeatable, and a run that saved every node just before it showed the step grown to 2.5 ns
while the clock generator's delay nodes (rppd into cap_cmim) ramped through mid-rail into their
minimum inverters. Newton then failed at every step down to 6e-21 s. adc_dc stops in the same
place when ngspice's time-step tolerance is loosened. The loop bench now holds its step to 0.5
ns, with which the same tt run and the ff_cold run both go through. To pay for the shorter steps
it runs once: the measured half period is stretched by 1 us in the same run, and every reading
except the final values falls before the edge that the stretch removes.

With the comparators and the twin in the bench, loop_settle at the ff, 1.32 V, -40 C crossing with
wcs passives still stops with 'timestep too small' at 8.27 us, 20 ns after the edge that starts the
measured half period, with Newton failing at the supply node (commit 3645358, extracted). That
crossing lies outside the sign-off corners, and it has no loop figures (doc/corners.rst).

Offset left after storage above 35 uV
-------------------------------------
offset_storage read 3 sigma of 111 uV at tt and 72 uV at ss_cold over 20 samples against the
35 uV row (schematic). Runs that kept mismatch on one group of devices at a time (8 seeds, tt)
split it into the top-plate switch into the summing node, xns, 24 uV sigma, whose whole channel
charge stays on that node through a recirculation pass, the top-plate switch to VCMI 6 uV and the
summing-node reset 8 uV, each half a channel, and the op-amp's own part 13 uV. Three attempts
followed, each run at tt and ss_cold over 20 samples (schematic).

1. xns from 4u to 2u, 3.5 ns on its three units at ss_cold against the 5 ns switch RC. xnv and the
   reset switches can't shrink, since at 1u and 0.5u they give 8.2 and 6.5 ns there. 65.4 uV at tt
   and 54.1 uV at ss_cold. Kept.
2. The op-amp's own part is the output offset during storage divided by its gain, plus the
   storage switches' charge mismatch times the auxiliary pair's gain. The auxiliary pair is
   doubled at the same current density (20 uA, 16u), the storage capacitors go to 1 pF and the
   storage switches to 1u/2u. At ss_cold the op-amp's part falls from 11.1 to 6.7 uV sigma, and at
   tt it stays at 11.7 uV for a cause not found. 67.2 uV at tt and 45.8 uV at ss_cold. Kept, the
   best of the three that breaks no other row.
3. On top of the second, xns at 1.6u (4.6 ns at ss_cold), 62.4 uV at tt and 42.7 uV at ss_cold.
   The loop bench then stopped with 'timestep too small' at ff_cold as the amplify phase began,
   and the switch RC margin is 0.4 ns, so it is not kept.

The row stays listed with its best figure. What would reach it is a phase order in which xns
closes while the summing-node reset still holds the node, and the reset opens last, so that only
half of one reset switch's charge is kept. That needs an early top phase for each set, new nets
into sccore and a clock generator tap, and is not built.

Step at the major carry with the loops extracted
------------------------------------------------
In the sign-off run of commit c52de74, with ota and sccore extracted, adc_dc gave 3.21, 2.54, 2.54
and 5.79 LSB at tt, ss_hot, ss_cold and ff_cold against the 2 LSB row. On the schematic it gave
0.65 to 1.40 LSB. Single conversions at tt with the residues saved showed the cause. Each pass of
set B of the extracted reference loop came out 1.6 to 3.2 mV high, while set A's passes matched
the schematic, so the reference loop's pass gain alternated between sets and the signal loop's
residue no longer followed it. The first pass, which weighs 512 codes, carried 1.7 LSB of that
error for d = +1 and -0.4 LSB for d = 0, a step of about 2 codes at the major carry.

Set B's top switches took AMPB straight from the clock generator, while the summing-node reset
ended two gates after it, so for about 1.5 ns set B's top plates met the summing nodes while the
reset still held them at VCMI. The top plates float between sampling and amplifying, and in the
drawn array the bottom plates that float with them couple unequally to their neighbours (set B's
p-side Cb sees 8.9 fF to set A's Cf), so the two top plates stood 8.3 mV apart when the reset took
charge from them. The schematic has no such coupling, so it showed nothing. A first reading
blamed FIRST's gain against the reference loop's first transfer, but that ratio only scales the
whole transfer, which the endpoint fit removes.

Set B's top switches now have the same OR and driver as set A's, and the reset is a single NOR of
both sets' top phases, so it lets go one gate before either top switch closes. Rerun with the
drawn cells at tt and ff_cold, the reference passes fall evenly by about 0.9% each, and the first
pass carries 0.46 to 0.58 LSB for d = +1 against -0.07 LSB for d = 0.

Solver stop in the supply ramp
------------------------------
With the drawn cells' fingers merged and the summing-node reset mended, one of the nine tt runs of
adc_dc in a clean-clone sign-off run stopped with 'timestep too small' 58 ns into the 100 ns
supply ramp, where no node moved faster than 0.2 V/ns. The same conversion had run through
before with the cells' devices listed in another order, so the stop came from the solver's path
and not from the circuit. adc_dc now holds the step to 2 ns. Rerun that way, the stopped
conversion and five more at the four corners ran to their codes, each in about 13 minutes.

Gain curve found one point only in a transient
----------------------------------------------
gain_curve sweeps three op-amps in DC followers at once. At tt one point near zero output did
not converge from the point before it, nor in gmin and source stepping, and ngspice silently
took the state at the end of a 10 us transient in its place. Once the block benches take their
bias from the bias cell and that fallback is turned off, the same sweep stopped at tt. Each
follower is now swept alone with the other two at rest, a point may take 1000 Newton
iterations (itl2) before the solver starts over, and a junction conductance of 1e-10 S (gmin)
carries the sweep at ff, 1.08 V, 85 C. The sweep then converges at the four corners and that
crossing with no fallback, and gmin moves the figures by at most 0.003 LSB.

Step at the first decision
--------------------------
loop_settle now loads the signal loop's residue with both comparators on the ladder, strobed by
the clock generator, and runs a twin of the signal loop at the same input with d = 0 in the first
pass, each with a reference loop of its own, for two more half periods after the stretched one.
pass_step_lsb is the DNL that the first pass writes at +R/4, and pass_err_lsb the worst pass of
either set of either loop against the reference loop's gain on the same set. All figures below are
loop_settle with ota and sccore extracted, at tt unless named.

The first suspect was the comparators' residue switches. Their strobe came from the clock edge
through the exclusive OR alone, so they opened a few gates after the edge, ahead of the top plates
of the set that samples the residue. With that strobe, the bench's first form, which fed both
twins from one reference loop, read a step of -0.829 LSB, with the d = +1 loop's first pass 0.606
LSB above twice its reference loop's gain and the twin's 0.223 LSB below it. The strobe now comes
from a 1 ns tap (circuits/clkgen.sp), and the residue switches open 0.70 ns after the sampling
set's top plates (0.33 ns at ss_cold) and at least 1.9 ns before the latch fires. Both twins'
first residues then moved by 0.07 LSB alike and the step stayed at -0.825 LSB. The switches' charge
hardly depends on the residue level, so they are not the cause. The comparators still decide every
residue of the run correctly, FIRST's 129.3 mV against the 125 mV threshold among them.

The second suspect was the reference that the reference loop carries into its next pass. With
one reference loop driving both twins, its set B passed P1 with a gain of 0.99061. With a second
reference loop for the twin, the loop that drives the d = +1 twin alone gave 0.99098 and the one
that drives the d = 0 twin alone 0.99086, with P1 equal within 0.4 uV and P2 28 uV apart. The
shared loop had understated the step by 0.07 LSB, so each twin now drives its own reference loop.
The step is then -0.898 LSB, of which the difference between the two decisions' reference loops
is 0.015 LSB.

On the old array the signal loop took P1 with 0.9964 of twice the reference loop's set B pass
gain, while its gain on its own residue with d = 0 read 0.14% below twice that gain. A short deck
of the first two passes, run outside CI at tt, split that further. It converts two inputs in the
d = 0 twin, 0.129 and 0.065 V out of FIRST, so that the signal loop's pass gain and its fixed
error can be told apart, and feeds three d = +1 loops from the real reference outputs, from an
ideal copy of them and from a copy whose common mode is forced to VCM. On the old array the signal
loop's gain on its residue was 1.97677 with a fixed error of 0.30 mV, so most of the 0.14% was that
fixed error read as gain, and its weight on P was 1.97460, 1.97474 and 1.97471 from the three
reference feeds. Neither the reference loop's load nor its common mode is therefore the cause.
The same deck with sccore as a schematic gave a step of -0.27 LSB, and with the common-centroid
array of layout/signal_loop.py extracted -0.24 LSB, against -0.88 LSB with the old array. The
reference loop passes P on Cb alone while the signal loop uses Ca and Cb together, so a difference
between Ca and Cb as drawn separates the two loops' gains, which recirculation cannot remove. The
old array put Ca beside the dummy column and Cb two rows away, with bottom-plate wiring of 92.4
and 86.9 fF on set A, and the new one gives Ca, Cb and Cf one centroid with 3.4 to 3.6 fF from
each top plate to its own bottom plates. That reading is taken from these runs and the extracted
wiring, not from a run that changes Ca alone.

With the new array loop_settle reads pass_step 0.254, 0.144, 0.257 and 0.311 LSB at tt, ss_hot,
ss_cold and ff_cold, with the sign reversed at ss_cold, and pass_error 0.185, 0.149, 0.418 and
0.248 LSB (ota and sccore extracted, outside CI). The schematic shows the same step, so the rest is
not in the drawing.

The rest is in the op-amp. Runs outside CI at tt, every cell a schematic, found it. loop_settle
itself read -0.318 LSB. A cut-down deck with the main loop, the twin and a reference loop for
each read -0.284 LSB at the bench's reading instant, -0.285 on the stretched final values and
-0.286 at 200 ns, so the residues are settled where they are read. The same deck with every
op-amp replaced by a one-pole source of gain 1e4 and 300 MHz, its common mode held at VCM, read
+0.002 LSB. Adding to that deck 25 fF from each op-amp input to a node that follows its own output
side by 2.5% brought the step back at -0.310 LSB. The 2.5% is what the real op-amp's folding
nodes moved against the output in the first deck. The 25 fF was not compared with the kit
model's gate-drain capacitance of the 80 um input devices. So the input pair's gate-drain capacitance couples into each summing node a
charge that follows the output's change within a pass, and a pass loses a fraction e of that
change. A pass starts from the output that the last pass left. A reference pass moves little (P1
0.2478 V to P2 0.2459 V), while the signal pass moves from 0.125 V to -0.2345 V with d = +1 and to
+0.2566 V with d = 0. With e = 0.128% the signal loop's weight on P becomes 1/(1 + e) of twice the
reference loop's gain and its gain on its own residue (1 + e/2)/(1 + e), which gives the 0.99872 and
0.99936 that the bench read. One term explains both.

The cure is to start every pass of both loops from zero. A transmission gate between the op-amp's
outputs, closed while the summing nodes are reset between phases outside TRACK, makes each pass's
change equal to its final value, so the loss becomes e times the final output in both loops and
joins the gain that recirculation cancels (the reference loop's set B gain fell from 99.204% to
99.064%). loop_settle on the schematic at tt then read pass_step 0.041 LSB, pass_error 0.047 LSB,
signal settling 0.0012 LSB, common mode 2.2 mV and first transfer 0.48%. At ss_cold the same
schematic read pass_step 0.247 LSB and pass_error 0.280 LSB, with the signal loop now consistent
with itself (weight on P 1.98413, gain on its residue 1.98401). What is left there sits in the
reference loops: their set B pass gains read 0.99130 and 0.99090 against 0.99207 on set A, and
their P2 differ by 99 uV with the signal loop's second decision. That fits a reference pass that
does not settle from zero under the signal loop's load, which no run has yet shown, and ss_cold
was not run on the schematic without the short. The short therefore does not meet the row at every
corner, and it is neither drawn nor in circuits/sccore.sp, where its gate between the two outputs
would also need a place in the layout script's mirrored rows. pass_step stays listed with the
extracted figures above.

The first run with that extra half period stopped at tt with 'timestep too small' 4.3 ns into it,
after every figure it needed had been read, and a second one went through. That half period only
gave the signal loop's gain with d = 0 on set A, so the bench ends before it.

Summing nodes shorted by a mirrored label
-----------------------------------------
The first drawing of the common-centroid array failed LVS with SUMP and SUMN shorted. The array
is drawn once for the p side and once through a mirrored frame for the n side, and the script
turned every shape through that frame but placed text at the raw coordinates, so the SUMN label
landed on SUMP's wire. Labels now go through the frame like every shape, and LVS matches.

Output common mode lost with the refresh plates shielded
--------------------------------------------------------
Each CMFB refresh plate coupled 4.4 to 5.0 fF to the clock lines through its switches, whose plate
strips stand beside the clocked gates. Taking the plates to the far strips cut that to 0.5 and
2.4 fF, but loop_settle on the extracted loop then read an output common mode of 10.2 mV at tt,
10.5 mV at ss_cold and 20.1 mV at ff_cold, against 5.7, 6.5 and 14.0 mV before, and ff_cold
missed the 20 mV row. The same layout with the plates beside the gates read 6.0 mV at tt. The
clock edges coupled onto the refresh plates had been moving the common mode about 4 mV towards
VCM, covering part of the CMFB's own error from its reference diode. The plates stay beside the
gates until that error is removed at its source. Packing the switch drives at 0.6 um had added
another 1.5 mV at tt by doubling the coupling between the op-amp's clocks, so every channel keeps
the full pitch.

FIRST's INL at fast, hot and low supply
---------------------------------------
gain_curve gives first_inl 0.90 LSB at the ff, 1.08 V, 85 C crossing against 0.5 LSB (extracted
ota, 0.899 on the schematic). At +-0.984 of full scale each output stands 0.246 V from VCM, so the
two stacked devices on each side share 0.294 V, and 0.279 V when the output common mode is 20 mV
high. The kit's PSP model gives the lv devices there a saturation voltage of 0.13 to 0.16 V even
in weak inversion, about 4.5 kT/q at 85 C: an lv NMOS at 20 uA and L = 2u reads 0.159, 0.146,
0.138 and 0.134 V at 32, 64, 128 and 256 um. Widening buys about 10 mV, not the 25 mV for each
device that the plan asks for. Three attempts followed, each run with gain_curve at ff_hot_low and
ss_hot on the schematic (ideal 10 uA bias and common-mode hold, as the bench then stood), the
INL given at the low, middle and high output common mode.

1. Every stacked device, its mirrors and its bias replicas twice as wide, at the same lengths, so
   every ratio holds: 0.55, 0.57 and 0.78 LSB, the best of the three, with carry_step at ss_hot
   rising from 0.09 to 0.15 LSB.
2. The same four times as wide: 1.14, 1.65 and 2.52 LSB. The curve bends more in the middle
   of the swing, for a cause that was not traced.
3. Only the cascodes and their replicas, the PMOS four times and the NMOS twice as wide: 0.52,
   0.58 and 0.83 LSB. With the PMOS load's shift resistor at 0.85 of its length as well, so that
   the cascode takes the headroom that the load gives up, 0.51, 0.59 and 0.87 LSB.

None reaches 0.5 LSB, and the first doubles the op-amp's area and the capacitance on its folding
nodes for 14%, so the op-amp is left as it was and the crossing stays listed with 0.90 LSB. At
the middle of the swing the gain is 331 and the NMOS side sets it (720 kohm against 3.4 Mohm on the PMOS side), and at
the edge the NMOS cascode's gm/gds falls from 31 to 14. FIRST's INL scales with the inverse of the
gain over the whole swing, so what would reach the row is a regulated (gain-boosted) cascode,
which is not built.

CMFB reference at one finger's density
--------------------------------------
The reference diode xcmreplica is 4u/1u at 5 uA, 1.25 uA/um, where a CMFB finger was meant to
carry 1.0 uA/um. An ideal common-mode hold that finds the CMFB gate voltage the op-amp needs
(schematic, zero differential output) shows the CMFB devices carrying 12.6 uA, not 10 uA, at
ff_hot_low: the tail gives 68 uA instead of 60, because it runs at 0.46 V while its diode's
cascode holds the diode at 0.14 V. The output common-mode error that the reference leaves is
then, at tt, ss_hot, ss_cold, ff_cold and ff_hot_low:

.. list-table::
   :header-rows: 1

   * - Reference diode
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot_low
   * - 4u/1u at 5 uA, as built
     - -1.6 mV
     - -4.9 mV
     - +0.3 mV
     - +2.2 mV
     - -3.2 mV
   * - 5u/1u at 5 uA, one finger
     - +14.8 mV
     - +14.3 mV
     - +14.9 mV
     - +15.8 mV
     - +15.0 mV
   * - 5u/1u with a cascode to the folding node's voltage
     - +8.9 mV
     - +7.9 mV
     - +7.3 mV
     - +10.6 mV
     - +10.7 mV

One finger at its own density would put the common mode 7 to 16 mV off, where loop_settle
already reads 14.0 mV at ff_cold, so the built diode stays. Its density follows what the CMFB
devices really carry. A reference that follows the tail's own error would need a copy of the
tail at its drain voltage, which is not built.

Model two codes off the transistors
-----------------------------------
The first cut of the model took the reference as the bench's 0.5 V and gave the ideal codes 8 and
1015 at the ends where the transistors give 6 and 1017 (tt, sign-off run of 824bbac), two codes
apart. The ladder's 10 uA flows through the bench's 100 ohm on each reference pin, so both loops
sample 0.498 V. The model now takes the reference from the ladder's operating point with the
bench's source resistance (benches/model_ladder.sp), and its codes for the eight inputs equal the
transistors' at ss_hot and ss_cold (model bench runs on this version against the 824bbac run).

Four op-amps in one DC deck
---------------------------
With the reference loop's op-amp added to the DC deck as a fourth follower, the operating point
failed at ss_cold. The reference op-amp's sweep now runs in a deck of its own
(benches/model_dc_reference.sp).

Offset-storage loop at 23 degrees of margin at ss_cold
------------------------------------------------------
While AZ is high in TRACK, each op-amp closes a second loop through its storage switch, the 1 pF
storage capacitor and the auxiliary pair. ota_stb measured only the amplify networks, so this loop
was not measured. Measured in the whole core in TRACK (benches/ota_storage.sp, ota and sccore
extracted), it read 24.1 deg at 7.0 MHz for the signal op-amp and 22.9 deg at 6.4 MHz for the
reference op-amp at ss_cold with CK1 on, against 55 deg (`signoff sim` of ota_stb at ss_cold on
the circuit before the fix).

The storage switches were 1u NMOS and 2u PMOS at the output common mode, 0.54 V at 1.08 V. At ss
and -40 C both devices sit near threshold there, and the switch with its 1 pF made a pole near the
loop's crossover. On the schematic at ss_cold, the reference op-amp's worst margin went from 24.5
deg to 35.7, 52.7 and 64.1 deg with both devices two, four and six times wider. Widening the NMOS
alone did more for its area: 47.3 deg at 4u and 68.0 deg at 8u in one finger, with the PMOS at 2u.
The NMOS is now two 5u fingers (8u in two fingers gave 58.6 deg on the schematic and 55.9 deg
extracted), and the storage loops read 62.7 deg at ss_cold and 83.1 to 84.3 deg at the other
corners, extracted (`signoff sim` of ota_stb on this version).

The wider switch brought a second failure. AZ ends one gate after a clock edge, where CK1 and CK2
also change and move the outputs' common mode. The wide switches followed that within about 2 ns,
and their mismatch stored part of it as a difference: with an 8u NMOS, offset_after_storage at
ss_cold went from +65/-71 uV to +146/-195 uV (mean plus and minus 3 sigma, 20 samples,
extracted, `signoff sim` runs of offset_storage on the circuits before and after). With AZ in the
bench ending 21, 41 and 101 ns after the edge instead, it read +70/-59, +54/-53 and +54/-52 uV.
The storage switches now open through a delay in the op-amp, rppd of about 70 kohm into 1 pF and
three inverters, 39 to 62 ns after AZ falls over the corners (schematic). A first cut drove the
PMOS one gate ahead of the NMOS and read +121/-108 uV at tt. Slower edges on the final
inverters, 2 um long, gave +238/-195 uV at tt and were dropped. With the NMOS opening first,
offset_after_storage reads +81/-73 uV at tt and +45/-39 uV at ss_cold, against +61/-74 and
+57/-63 uV before the change in the sign-off run of 9690c64. Over 40 samples at tt with an 8u
NMOS, the op-amp's own part followed the storage switches' step as they open, times 0.44, so what
is left at tt is their charge mismatch. offset_after_storage stays listed.

DC sweeps without an operating point after the storage switches widened
-----------------------------------------------------------------------
With the storage switches' NMOS at 8u, the DC sweeps of gain_curve, model_dc,
model_dc_reference and ota_stb's gain found no operating point at some corners, a different
corner for each bench and each drawing of the device. The same runs with the 1u switch, or
with every node taking 10 Gohm to ground, converged. These decks now take 10 Gohm from every
node to ground, as benches/ota_storage.sp does, with the storage gates and ota_stb's summing
nodes resting through 100 Mohm instead of 1 Gohm, so that the 10 Gohm moves them by 1%.

Signal loop short of settling in recirculating passes
-----------------------------------------------------
loop_settle read the signal loop only in the first pass after FIRST, where the reference loop
makes its first transfer with two of its three capacitors as feedback. In a recirculating pass
with d = +1 or -1 the signal set's bottom plates land on the reference op-amp's outputs, whose
loop is then closed through Cf alone, and the signal residue settles behind that loop's recovery.
benches/pass_settle.sp now reads such passes at the largest step that the thresholds allow. On
the circuit before the fix it read 0.531 LSB at ss_hot against 0.5 LSB, with d = -1 on signal
set B, and 0.475 LSB with d = +1 on set A (`signoff sim` of loop_settle at ss_hot on 67eb57b,
ota and sccore extracted). The phases there started 26.9 ns after the clock edge, as the clock
generator's 15 ns tap and the gates after it stretch at ss, 1.08 V, so the loops had 220 ns
instead of 230 ns. Read past the edge in the same run, the error fell with a time constant of
about 32 ns.

Three changes were tried, each with ota and sccore extracted in `signoff sim` runs of working
copies.

1. The reference op-amp on 15 uA instead of 10 uA, from six units of each half in the bias
   cell's IOTA2. The error fell to 0.167 LSB at ss_hot, but at ss_cold the op-amp's gain at 15 uA
   is 53.2 dB against 54.4 dB (model bench), so the two loops' pass gains parted by 0.18%.
   pass_error went from 0.415 LSB (clean-clone sign-off run of be900d2) to 0.647 LSB at ss_cold
   against 0.5 LSB, and pass_step from 0.24 to 0.47 LSB. Recirculation cancels only what both op-amps share.
2. Both op-amps on 15 uA. first_inl went to 1.99 LSB at ss_hot against 0.5 LSB (gain_curve), as
   the op-amp's gain at the edge of the signal swing collapses at that current.
3. The fix: the phases take a tap of their own in the clock generator, 9 ns after the edge,
   while the comparators keep their 6, 15 and 16 ns taps. The phases start 13.0 ns after the
   edge at tt and 18.0 and 18.5 ns at ss_hot and ss_cold, so the loops have 230 ns at every
   corner. The recirculating passes read 0.050, 0.425, 0.106 and 0.0015 LSB for the signal loop
   at tt, ss_hot, ss_cold and ff_cold, and at most 0.082 LSB for the reference loop, at ss_hot
   (runs of the passes deck on ota and sccore extracted, at ss with the step held to 0.5 ns, at tt
   and ff_cold to 0.4 ns, as the deck now is). pass_error reads 0.436 LSB at ss_cold, and adc_dc at
   ss_cold gives the same codes as before (`signoff sim` on this version).
