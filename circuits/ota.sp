* ota: folded-cascode fully differential op-amp with switched-capacitor CMFB and offset storage
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS AZ CK1 CK2

* bias reference
* NMOS sources are fingers of 7.5 um by 2 um at 2.5 uA and PMOS sources fingers of 4 um by 0.8 um
* at 1.25 uA, so every ratio is a finger count. Low density keeps Vdsat near 120 mV. The lv NMOS
* has a low output resistance even at 2 um, and it sets the gain.
* IBIAS ends in a wide-swing diode, so the sinks copy it at their own drain voltage.
xbias biasfoot IBIAS VSS VSS sg13_lv_nmos w=30u l=2u ng=4 as=10.2p ad=5.7p ps=61.36u pd=30.76u
xbiascas IBIAS ncasc biasfoot VSS sg13_lv_nmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u

* PMOS bias
xpsink psinkfoot IBIAS VSS VSS sg13_lv_nmos w=30u l=2u ng=4 as=10.2p ad=5.7p ps=61.36u pd=30.76u
xpsinkcas pbias ncasc psinkfoot VSS sg13_lv_nmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
xpdiode pdiodefoot pbias VDD VDD sg13_lv_pmos w=32u l=0.8u ng=8 as=10.88p ad=6.08p ps=65.36u pd=32.76u
xpdiodecas pbias pcasc pdiodefoot VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* start-up
* The cascoded branches can rest with no current and IBIAS pulled high. This long device then
* pulls pbias down, and carries under 1% of the branch in normal operation.
xstart pbias IBIAS VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NMOS cascode bias
* The diode sits on about 16 kohm of rppd, so the sinks keep about 160 mV across them.
xnsource ncasc pbias VDD VDD sg13_lv_pmos w=32u l=0.8u ng=8 as=10.88p ad=6.08p ps=65.36u pd=32.76u
xndiode ncasc ncasc nshift VSS sg13_lv_nmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
xnshift nshift VSS VSS rppd w=1u l=56u

* PMOS cascode bias
xpsource psourcefoot IBIAS VSS VSS sg13_lv_nmos w=30u l=2u ng=4 as=10.2p ad=5.7p ps=61.36u pd=30.76u
xpsourcecas pcasc ncasc psourcefoot VSS sg13_lv_nmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
xpcdiode pcasc pcasc pshift VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xpshift VDD pshift VSS rppd w=1u l=56u

* tail, 60 uA
xtail tail pbias VDD VDD sg13_lv_pmos w=192u l=0.8u ng=48 as=65.28p ad=36.48p ps=385.4u pd=192.8u

* input pair
* PMOS for the 0.30 V input common mode, bulk on the tail to lower the source at 1.08 V.
xinp folda INP tail tail sg13_lv_pmos w=80u l=0.5u ng=8 as=27.2p ad=15.2p ps=161.4u pd=80.76u
xinn foldb INN tail tail sg13_lv_pmos w=80u l=0.5u ng=8 as=27.2p ad=15.2p ps=161.4u pd=80.76u

* folding sinks, 40 uA fixed and 10 uA under CMFB
* The CMFB devices are small, 20 um2 of gate for both sides, so the control node stays light
* against the 100 fF sense capacitors and the outputs can pull it to its working level at once.
xsinka folda IBIAS VSS VSS sg13_lv_nmos w=120u l=2u ng=16 as=40.8p ad=22.8p ps=241.36u pd=120.76u
xsinkb foldb IBIAS VSS VSS sg13_lv_nmos w=120u l=2u ng=16 as=40.8p ad=22.8p ps=241.36u pd=120.76u
xcmsinka folda cmcontrol VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xcmsinkb foldb cmcontrol VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* CMFB reference
* Half a CMFB device as a diode at half its current, 5 uA from the PMOS bias, gives the gate
* voltage at which the CMFB devices carry their share, whatever their threshold at the corner.
xcmsource cmsourcefoot pbias VDD VDD sg13_lv_pmos w=16u l=0.8u ng=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xcmsourcecas cmreference pcasc cmsourcefoot VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xcmreplica cmreference cmreference VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS cascodes, 20 uA
xncasa OUTN ncasc folda VSS sg13_lv_nmos w=64u l=2u ng=4 as=21.76p ad=12.16p ps=129.4u pd=64.76u
xncasb OUTP ncasc foldb VSS sg13_lv_nmos w=64u l=2u ng=4 as=21.76p ad=12.16p ps=129.4u pd=64.76u

* PMOS cascodes, 20 uA
xpcasa OUTN pcasc topa VDD sg13_lv_pmos w=32u l=0.5u ng=4 as=10.88p ad=6.08p ps=65.36u pd=32.76u
xpcasb OUTP pcasc topb VDD sg13_lv_pmos w=32u l=0.5u ng=4 as=10.88p ad=6.08p ps=65.36u pd=32.76u

* PMOS loads, 30 uA for the branch and half the storage tail
xloada topa pbias VDD VDD sg13_lv_pmos w=96u l=0.8u ng=24 as=32.64p ad=18.24p ps=193.36u pd=96.76u
xloadb topb pbias VDD VDD sg13_lv_pmos w=96u l=0.8u ng=24 as=32.64p ad=18.24p ps=193.36u pd=96.76u

* offset storage pair, 20 uA
* NMOS in weak inversion, because its gates sit at the output common mode (0.54 V at 1.08 V).
* The OUTN side drain pulls on the OUTN branch, so closing AZ makes a negative loop, and the
* offset left is divided by this pair's gain to the output. 16u at 10 uA a side keeps it in
* weak inversion with twice the transconductance of 8u at 5 uA, which halves that offset.
xauxtail auxtail IBIAS VSS VSS sg13_lv_nmos w=60u l=2u ng=8 as=20.4p ad=11.4p ps=121.36u pd=60.76u
xauxa topa storen auxtail VSS sg13_lv_nmos w=16u l=1u ng=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xauxb topb storep auxtail VSS sg13_lv_nmos w=16u l=1u ng=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* storage capacitors, 1 pF
* The storage switches' charge mismatch is divided by these, then multiplied by the pair's gain.
xstoren storen VSS cap_cmim w=25.82u l=25.82u
xstorep storep VSS cap_cmim w=25.82u l=25.82u

* storage switches
* The same gate on both sides, so their charge lands as common mode and only its mismatch is
* differential. Each switch with its 1 pF is a pole inside the storage loop, which crosses over
* at 12 to 26 MHz. At ss, 1.08 V and -40 C the output common mode of 0.54 V leaves both devices
* near threshold, and the NMOS carries most of the conductance there, so it is two 5u fingers,
* which put the pole well above the crossover. The PMOS adds little at that level and stays 2u,
* which keeps the charge mismatch down.
xazna OUTN azd storen VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xazpa OUTN azb storen VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xaznb OUTP azd storep VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xazpb OUTP azb storep VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CMFB sense capacitors, 100 fF
xsensea OUTN cmcontrol cap_cmim w=8.16u l=8.16u
xsenseb OUTP cmcontrol cap_cmim w=8.16u l=8.16u

* CMFB refresh capacitors, 100 fF
* On CK1 each is charged to VCM less the CMFB reference, and on CK2 it is shared with the sense
* capacitors. Equal to the sense capacitors, they halve the sense error every period, so the
* common mode is within a millivolt about ten periods after the bias is up.
xrefresha chargea dischargea cap_cmim w=8.16u l=8.16u
xrefreshb chargeb dischargeb cap_cmim w=8.16u l=8.16u

* refresh switches on CK1
* On the VCM side 2.5u/5u gates keep 5 ns on 100 fF at mid-rail at ss_cold (switch_rc).
xchargea1n chargea CK1 VCM VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xchargea1p chargea ck1b VCM VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xchargeb1n chargeb CK1 VCM VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xchargeb1p chargeb ck1b VCM VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* The discharge plates sit at the CMFB reference, 0.30 to 0.38 V, where the PMOS half is off
* and the NMOS channel charge is not cancelled. At 2.5u they moved the output common mode by
* about 12 mV at ff_cold. Near minimum they still settle 100 fF well within a 245 ns phase.
xdischargea1n dischargea CK1 cmreference VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdischargea1p dischargea ck1b cmreference VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdischargeb1n dischargeb CK1 cmreference VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdischargeb1p dischargeb ck1b cmreference VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* sharing switches on CK2
xchargea2n chargea CK2 OUTN VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xchargea2p chargea ck2b OUTN VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xchargeb2n chargeb CK2 OUTP VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xchargeb2p chargeb ck2b OUTP VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* Near minimum at the CMFB reference, as on CK1. The output side keeps 2.5u/5u (switch_rc).
xdischargea2n dischargea CK2 cmcontrol VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdischargea2p dischargea ck2b cmcontrol VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdischargeb2n dischargeb CK2 cmcontrol VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdischargeb2p dischargeb ck2b cmcontrol VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* local complements
xck1bn ck1b CK1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck1bp ck1b CK1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xck2bn ck2b CK2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xck2bp ck2b CK2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* storage switch drive
* AZ ends just after a clock edge, where CK1 and CK2 change as well and move the outputs' common
* mode for some ns. The storage switches follow that within a few ns, and their mismatch would
* store part of it as a difference, so they open about 50 ns after AZ falls, once the outputs
* have settled. The delay is rppd into 1 pF, as in the clock generator, about 70 kohm. The
* NMOS opens one gate ahead of the PMOS, since the other order left a third more offset at tt.
xazdelay AZ azslow VSS rppd w=0.5u l=140u
xazcap azslow VSS cap_cmim w=25.82u l=25.82u
xazsn azslowb azslow VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xazsp azslowb azslow VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xazdn azd azslowb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xazdp azd azslowb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xazbn azb azd VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xazbp azb azd VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ota
