* clkgen: non-overlapping phases, their early versions and comparator timing from CLK

* Gates
* Minimum inverter 0.5u/1u at 0.13u, about 20 ps into a few gates
.subckt clkgen_inverter a y VDD VSS
xn y a VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends clkgen_inverter

* Output driver, twice the minimum, for lines into both loops or both comparators
.subckt clkgen_driver a y VDD VSS
xn y a VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp y a VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends clkgen_driver

* Series NMOS doubled so both gates switch alike
.subckt clkgen_nand a b y VDD VSS
xn1 y a m VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 m b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 y a VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 y b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends clkgen_nand

* Series PMOS at 2u for the same reason
.subckt clkgen_nor a b y VDD VSS
xn1 y a VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2 y b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 y a m VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 m b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends clkgen_nor

.subckt clkgen_and a b y VDD VSS
x1 a b n VDD VSS clkgen_nand
x2 n y VDD VSS clkgen_driver
.ends clkgen_and

* Four-NAND exclusive OR
.subckt clkgen_xor a b y VDD VSS
x1 a b m VDD VSS clkgen_nand
x2 a m p VDD VSS clkgen_nand
x3 b m q VDD VSS clkgen_nand
x4 p q y VDD VSS clkgen_nand
.ends clkgen_xor

* Enable latch, transparent while its phase G is low
* The enable of a gated phase may change only while that phase is low, so a mode signal that
* moves at a clock edge can neither cut a phase short nor glitch it.
.subckt clkgen_latch d g q VDD VSS
x1 g gb VDD VSS clkgen_inverter
xn1 d gb x VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 d g x VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2 x qb VDD VSS clkgen_inverter
x3 qb q VDD VSS clkgen_inverter
xn2 q g x VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 q gb x VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends clkgen_latch

.subckt clkgen clk track first conv zero ck1 ck2 hc hce hf hfe lc lce ln lne lf lfe trk trke ctrk cpre clat VDD VSS

* Clock buffer
x0a clk clkb VDD VSS clkgen_inverter
x0b clkb c0 VDD VSS clkgen_driver

* CMFB clocks
* Free-running, with a 3 ns gap from their own short delay, so the op-amps' common-mode refresh
* goes on while the rest of the generator rests.
xd3r c0 d3b VSS rppd w=0.5u l=18.5u
xd3c d3b VSS cap_cmim w=17.3u l=17.3u
xd3d d3b d3c VDD VSS clkgen_inverter
xd3e d3c c3 VDD VSS clkgen_inverter
xck1 c0 c3 ck1 VDD VSS clkgen_and
xck2a c0 c3 ck2n VDD VSS clkgen_nor
xck2b ck2n ck2m VDD VSS clkgen_inverter
xck2c ck2m ck2 VDD VSS clkgen_driver

* Conversion window
* The phases and comparator strobes run only while FIRST, CONV or ZERO is on. The window opens at a
* rising edge and closes at a falling edge, so the gated clock cg never takes a short pulse.
xw1 first conv w1 VDD VSS clkgen_nor
xw2 w1 w2 VDD VSS clkgen_inverter
xw3 w2 zero w3 VDD VSS clkgen_nor
xw4 w3 active VDD VSS clkgen_inverter
xw5 c0 active cg VDD VSS clkgen_and

* Delays
* rppd into cap_cmim gives corner spread of the kit's sheet resistance and MIM density only
* (about 10% each), where an inverter chain of this length would drift with every transistor.
* The taps are 1, 2.5, 6, 9, 15 and 16 ns after each edge of cg, which drives the resistors directly.
xd1r cg d1b VSS rppd w=0.5u l=6u
xd1c d1b VSS cap_cmim w=17.3u l=17.3u
xd1d d1b d1c VDD VSS clkgen_inverter
xd1e d1c c1 VDD VSS clkgen_inverter

xd2r cg d2b VSS rppd w=0.5u l=15.5u
xd2c d2b VSS cap_cmim w=17.3u l=17.3u
xd2d d2b d2c VDD VSS clkgen_inverter
xd2e d2c c25 VDD VSS clkgen_inverter

xd6r cg d6b VSS rppd w=0.5u l=38u
xd6c d6b VSS cap_cmim w=17.3u l=17.3u
xd6d d6b d6c VDD VSS clkgen_inverter
xd6e d6c c6 VDD VSS clkgen_inverter

* The phases' tap. With the gates after it the phases start 13 ns after the clock edge at tt and
* 18 ns at ss and 1.08 V, so the loops have 230 ns before the next edge at every corner. On the
* comparators' 15 ns tap they started 26 ns after the edge at ss and left 220 ns.
xd9r cg d9b VSS rppd w=0.5u l=56u
xd9c d9b VSS cap_cmim w=17.3u l=17.3u
xd9d d9b d9c VDD VSS clkgen_inverter
xd9e d9c c9 VDD VSS clkgen_inverter

xd15r cg d15b VSS rppd w=0.5u l=93u
xd15c d15b VSS cap_cmim w=17.3u l=17.3u
xd15d d15b d15c VDD VSS clkgen_inverter
xd15e d15c c15 VDD VSS clkgen_inverter

xd16r c15 d16b VSS rppd w=0.5u l=6u
xd16c d16b VSS cap_cmim w=17.3u l=17.3u
xd16d d16b d16c VDD VSS clkgen_inverter
xd16e d16c c16 VDD VSS clkgen_inverter

* Raw phases
* Each rises 9 ns after its edge, while the comparators still hold their inputs' reset. The early
* version falls at the next edge, the main one 2.5 ns later.
xhe cg c9 he VDD VSS clkgen_and
xhm c25 c9 hm VDD VSS clkgen_and
xle cg c9 le VDD VSS clkgen_nor
xlm c25 c9 lmb VDD VSS clkgen_nor
xlmo lmb lmn VDD VSS clkgen_inverter
xlmp lmn lm VDD VSS clkgen_driver
xleo le len VDD VSS clkgen_inverter
xlep len lep VDD VSS clkgen_inverter

* Enables
* Outside the conversion window lm rests high, so a latch clocked by lm alone would keep the
* state it powered up in, and a set one turns lc on through the whole of TRACK. Its gate is
* therefore taken low with the window, which makes it transparent to conv until the window opens.
xglm lm active glm VDD VSS clkgen_and
xenhc conv hm enhc VDD VSS clkgen_latch
xenhf first hm enhf VDD VSS clkgen_latch
xenlc conv glm enlc VDD VSS clkgen_latch

* Gated phases
xhc hm enhc hc VDD VSS clkgen_and
xhce he enhc hce VDD VSS clkgen_and
xhf hm enhf hf VDD VSS clkgen_and
xhfe he enhf hfe VDD VSS clkgen_and
xlc lm enlc lc VDD VSS clkgen_and
xlce lep enlc lce VDD VSS clkgen_and

* First reference transfer
* Set by FIRST's phase and cleared by the next high conversion phase, so it marks exactly the low
* half after FIRST, in which the reference loop's set A makes P = R/2.
xsr1 hc rf1b rf1 VDD VSS clkgen_nor
xsr2 hf rf1 rf1b VDD VSS clkgen_nor
xlf lc rf1 lf VDD VSS clkgen_and
xlfe lce rf1 lfe VDD VSS clkgen_and
xln lc rf1b ln VDD VSS clkgen_and
xlne lce rf1b lne VDD VSS clkgen_and

* Track phases
* The early version leaves 2.5 ns before the main one, so the input is sampled on the top plates.
xt1 track trb VDD VSS clkgen_inverter
xt2 trb tra VDD VSS clkgen_inverter
xtr tra trc VSS rppd w=0.5u l=15.5u
xtc trc VSS cap_cmim w=17.3u l=17.3u
xt3 trc trd VDD VSS clkgen_inverter
xt4 trd trk VDD VSS clkgen_driver
xt5 tra trk trke VDD VSS clkgen_and

* Comparator timing
* The far side leaves the residue at 1 ns, the latch fires at 2.5 ns, the input capacitors reset
* from 6 to 15 ns, and the far side returns to the residue at 16 ns, after the reset opens.
* Outside the conversion window every tap is low, so the comparators track with the latch reset.
* The residue switches leave their channel charge on the signal loop's residue only. Taken from
* the edge itself, they opened a few gates after it, ahead of the sampling set's top plates, which
* follow the early phases through two more gates and sccore's OR, so that set took the charge. At
* 1 ns they open after those plates (0.7 ns after them in loop_settle at tt) and before the
* amplify phase ends at 2.5 ns.
xct c1 c16 ctrkx VDD VSS clkgen_xor
xcto ctrkx ctrk VDD VSS clkgen_driver
xcl c25 c16 clatx VDD VSS clkgen_xor
xclb clatx clatb VDD VSS clkgen_inverter
xclo clatb clat VDD VSS clkgen_driver
xcp c6 c15 cprex VDD VSS clkgen_xor
xcpb cprex cpreb VDD VSS clkgen_inverter
xcpo cpreb cpre VDD VSS clkgen_driver
.ends clkgen
