* sccore cut down: four half units a capacitor in set A's p side, two elsewhere, and a few
* extracted capacitances on set A's top plates and summing nodes
.subckt sccore SUMP SUMN OUTP OUTN VCM VCMI VDD VSS
X0 ap_top ap_a cap_cmim l=12.9u w=12.9u
X1 ap_a ap_top cap_cmim l=12.9u w=12.9u
X2 ap_top ap_a cap_cmim l=12.9u w=12.9u
X3 ap_top ap_a cap_cmim l=12.9u w=12.9u
X4 ap_b ap_top cap_cmim l=12.9u w=12.9u
X5 ap_top ap_b cap_cmim l=12.9u w=12.9u
X6 ap_top ap_b cap_cmim l=12.9u w=12.9u
X7 ap_b ap_top cap_cmim l=12.9u w=12.9u
X8 ap_top ap_f cap_cmim l=12.9u w=12.9u
X9 ap_top ap_f cap_cmim l=12.9u w=12.9u
X10 ap_f ap_top cap_cmim l=12.9u w=12.9u
X11 ap_top ap_f cap_cmim l=12.9u w=12.9u
X12 an_top an_a cap_cmim l=12.9u w=12.9u
X13 an_a an_top cap_cmim l=12.9u w=12.9u
X14 an_top an_b cap_cmim l=12.9u w=12.9u
X15 an_top an_b cap_cmim l=12.9u w=12.9u
X16 an_f an_top cap_cmim l=12.9u w=12.9u
X17 an_top an_f cap_cmim l=12.9u w=12.9u
X18 bp_top bp_a cap_cmim l=12.9u w=12.9u
X19 bp_a bp_top cap_cmim l=12.9u w=12.9u
X20 bp_top bp_b cap_cmim l=12.9u w=12.9u
X21 bp_top bp_b cap_cmim l=12.9u w=12.9u
X22 bp_f bp_top cap_cmim l=12.9u w=12.9u
X23 bp_top bp_f cap_cmim l=12.9u w=12.9u
X24 bn_top bn_a cap_cmim l=12.9u w=12.9u
X25 bn_a bn_top cap_cmim l=12.9u w=12.9u
X26 bn_top bn_b cap_cmim l=12.9u w=12.9u
X27 bn_top bn_b cap_cmim l=12.9u w=12.9u
X28 bn_f bn_top cap_cmim l=12.9u w=12.9u
X29 bn_top bn_f cap_cmim l=12.9u w=12.9u
X30 VSS VSS cap_cmim l=12.9u w=12.9u
X31 ap_top SUMP VSS VSS sg13_lv_nmos w=2e-06 ng=1 l=0.13u
Cw0 VSS ap_top 1.0e-14
Cw1 an_top ap_top 1e-15
Cw2 SUMP VCMI 2f
Cw3 ap_top ap_a 3e-15
Cw4 SUMP ap_top 3e-16
Cw5 SUMN VSS 4e-15
Cw6 SUMP SUMN 5e-16
Cw7 OUTP VSS 9e-15
.ends sccore
