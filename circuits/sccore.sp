* sccore: capacitor sets A and B of one loop, their switches and local switch drivers

* Switches
* Bottom plates swing VCM +- 0.25 V, so they take transmission gates. 9u/18u is about 8 kohm at
* mid-rail at ss_cold and 1.08 V, 4.5 ns on a 0.5 pF unit there. Each device is two fingers with
* the shared diffusion on b, the side that the op-amp outputs and the references drive, so an off
* gate puts about 16 fF on b (9 fF for a single-finger 4u/8u) and 19 fF on the plate side.
.subckt sccore_gate a b c cb VDD VSS
xn a c b VSS sg13_lv_nmos w=9u l=0.13u ng=2 as=1.71p ad=3.06p ps=9.76u pd=19.36u
xp a cb b VDD sg13_lv_pmos w=18u l=0.13u ng=2 as=3.42p ad=6.12p ps=18.76u pd=37.36u
.ends sccore_gate

* Drivers
.subckt sccore_inverter a y VDD VSS
xn y a VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sccore_inverter

* Switch driver with both polarities, sized for about 12 gate loads
.subckt sccore_driver a y yb VDD VSS
xn1 yb a VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 yb a VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 y yb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 y yb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends sccore_driver

* AND with both polarities: the NAND output is the complement
.subckt sccore_and a b y yb VDD VSS
xn1 yb a m VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 m b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 yb a VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 yb b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 y yb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 y yb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends sccore_and

* NOR, whose 1u pull-downs end the summing-node reset quickly
.subckt sccore_nor a b y VDD VSS
xn1 y a VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 y b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 y a m VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 m b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends sccore_nor

* OR as NOR and inverter
.subckt sccore_or a b y VDD VSS
xn1 yb a VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2 yb b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 yb a m VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 m b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3 y yb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 y yb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends sccore_or

* One side of one capacitor set
.subckt sccore_side SUM OUT SM RFS RFO VCM VCMI t a b f top tv smp smpb rst rstb amp ampb hi hib lo lob
+ mid midb VDD VSS

* Unit capacitors
* Each capacitor is two half units of 0.25 pF (12.9 um square cap_cmim, 1.5 fF/um2 and 0.04 fF/um
* of edge), 503.4 fF a pair against 503.1 fF for one 18.26 um unit. Matching sigma is 0.078% a
* half unit and 0.055% a capacitor, feedback factor about 0.28. The layout puts each set's six
* halves a side on one centroid.
xca1 t a cap_cmim w=12.9u l=12.9u
xca2 t a cap_cmim w=12.9u l=12.9u
xcb1 t b cap_cmim w=12.9u l=12.9u
xcb2 t b cap_cmim w=12.9u l=12.9u
xcf1 t f cap_cmim w=12.9u l=12.9u
xcf2 t f cap_cmim w=12.9u l=12.9u

* Top plate
* Both top switches sit at VCMI, about 0.3 V, so NMOS alone has 0.8 V of overdrive. The one
* into the summing node is in the feedback path. Its whole channel charge stays on the summing
* node through a pass, and the mismatch of that charge between the sides is offset left after
* storage, so it is 2u, 3.5 ns on the three units at ss_cold against 5 ns.
xns t top SUM VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnv t tv VCMI VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Ca bottom plate
xa1 a SM smp smpb VDD VSS sccore_gate
xa3 a RFS hi hib VDD VSS sccore_gate
xa4 a RFO lo lob VDD VSS sccore_gate
xa5 a VCM mid midb VDD VSS sccore_gate

* Cb bottom plate
xb1 b OUT smp smpb VDD VSS sccore_gate
xb3 b RFS hi hib VDD VSS sccore_gate
xb4 b RFO lo lob VDD VSS sccore_gate
xb5 b VCM mid midb VDD VSS sccore_gate

* Cf bottom plate
xf1 f VCM rst rstb VDD VSS sccore_gate
xf2 f OUT amp ampb VDD VSS sccore_gate
.ends sccore_side

* Track and flip switches of set A
.subckt sccore_entry a b f IN TA OUT AB AF trk trkb alt altb VDD VSS
xa2 a TA trk trkb VDD VSS sccore_gate
xa6 a OUT alt altb VDD VSS sccore_gate
xb2 b IN trk trkb VDD VSS sccore_gate
xb6 b AB alt altb VDD VSS sccore_gate
xf3 f AF alt altb VDD VSS sccore_gate
.ends sccore_entry

.subckt sccore SUMP SUMN OUTP OUTN INP INN TAP TAN SMP SMN RFP RFN ABP ABN AFP AFN VCM VCMI
+ AMPA AMPAE ALTA ALTAE AMPB AMPBE TRK TRKE DH DL VDD VSS

* Decision lines
xdz DH DL dor VDD VSS sccore_or
xdm dor mid VDD VSS sccore_inverter

* Set A drivers
* Set A samples while set B amplifies, tracks the input in TRACK, and takes the flip phase.
xatop AMPA ALTA atop VDD VSS sccore_or
xatv AMPBE TRKE atv VDD VSS sccore_or
xarst AMPB TRK arst VDD VSS sccore_or
xd1 atop atopd atopn VDD VSS sccore_driver
xd2 AMPA aamp aampb VDD VSS sccore_driver
xd3 ALTA aalt aaltb VDD VSS sccore_driver
xd4 AMPB asmp asmpb VDD VSS sccore_driver
xd5 TRK atrk atrkb VDD VSS sccore_driver
xd6 arst arstd arstb VDD VSS sccore_driver
xd7 AMPA DH ahi ahib VDD VSS sccore_and
xd8 AMPA DL alo alob VDD VSS sccore_and
xd9 AMPA mid amid amidb VDD VSS sccore_and

* Set B drivers
* Set B's top switches take the same OR and driver as set A's, so both close one stage after the
* summing-node reset has let go.
xbtop AMPB VSS btop VDD VSS sccore_or
xe0 btop btopd btopn VDD VSS sccore_driver
xbsmp AMPA ALTA bsmp0 VDD VSS sccore_or
xbtv AMPAE ALTAE btv VDD VSS sccore_or
xe1 AMPB bamp bampb VDD VSS sccore_driver
xe2 bsmp0 bsmp bsmpb VDD VSS sccore_driver
xe3 AMPB DH bhi bhib VDD VSS sccore_and
xe4 AMPB DL blo blob VDD VSS sccore_and
xe5 AMPB mid bmid bmidb VDD VSS sccore_and

* Sets A and B, both sides
* The n side takes the references crossed, so d = +1 subtracts P from the differential residue.
xap SUMP OUTP SMP RFP RFN VCM VCMI ap_top ap_a ap_b ap_f atopd atv asmp asmpb arstd arstb aamp aampb
+ ahi ahib alo alob amid amidb VDD VSS sccore_side
xapentry ap_a ap_b ap_f INP TAP OUTP ABP AFP atrk atrkb aalt aaltb VDD VSS sccore_entry
xan SUMN OUTN SMN RFN RFP VCM VCMI an_top an_a an_b an_f atopd atv asmp asmpb arstd arstb aamp aampb
+ ahi ahib alo alob amid amidb VDD VSS sccore_side
xanentry an_a an_b an_f INN TAN OUTN ABN AFN atrk atrkb aalt aaltb VDD VSS sccore_entry
xbp SUMP OUTP SMP RFP RFN VCM VCMI bp_top bp_a bp_b bp_f btopd btv bsmp bsmpb bsmp bsmpb bamp bampb
+ bhi bhib blo blob bmid bmidb VDD VSS sccore_side
xbn SUMN OUTN SMN RFN RFP VCM VCMI bn_top bn_a bn_b bn_f btopd btv bsmp bsmpb bsmp bsmpb bamp bampb
+ bhi bhib blo blob bmid bmidb VDD VSS sccore_side

* Summing-node reset
* Whenever no set is on the op-amp, its inputs go to VCMI, so no charge from the last residue
* stays on their parasitics into the next amplify phase. The reset must open before a top switch
* closes: a top plate that meets the summing node while the reset still holds it loses charge to
* VCMI, which the drawn array's unequal plate couplings make differential.
xsr atop btop sfree VDD VSS sccore_nor
xsrp SUMP sfree VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrn SUMN sfree VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sccore
