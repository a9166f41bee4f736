v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
core_hi.sch  high-band oscillator core, 6.9 GHz
------------------------------------------------------------} -40 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -500 -900 0 0 {name=p1 lab=d_p sim_pinnumber=1}
C {iopin.sym} -500 -870 0 0 {name=p2 lab=d_n sim_pinnumber=2}
C {iopin.sym} -500 -840 0 0 {name=p3 lab=g_p sim_pinnumber=3}
C {iopin.sym} -500 -810 0 0 {name=p4 lab=g_n sim_pinnumber=4}
C {ipin.sym} -500 -780 0 0 {name=p5 lab=vtune sim_pinnumber=5}
C {ipin.sym} -500 -750 0 0 {name=p6 lab=vvar sim_pinnumber=6}
C {ipin.sym} -500 -720 0 0 {name=p7 lab=vbank sim_pinnumber=7}
C {ipin.sym} -500 -690 0 0 {name=p8 lab=cb0 sim_pinnumber=8}
C {ipin.sym} -500 -660 0 0 {name=p9 lab=cb1 sim_pinnumber=9}
C {ipin.sym} -500 -630 0 0 {name=p10 lab=ntail sim_pinnumber=10}
C {iopin.sym} -500 -600 0 0 {name=p11 lab=vdd sim_pinnumber=11}
C {iopin.sym} -500 -570 0 0 {name=p12 lab=vss sim_pinnumber=12}
T {Pair and tail} 0 -880 0 0 0.4 0.4 {layer=4}
L 4 0 -850 400 -850 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -720 0 0 {name=M1
l=0.13u
w=48u
ng=12
m=1
as=10.32p
ad=9.12p
ps=61.16u
pd=52.56u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 80 -750 80 -770 {lab=d_p}
C {lab_pin.sym} 80 -770 0 1 {name=l1 sig_type=std_logic lab=d_p}
N 80 -690 80 -670 {lab=tail}
C {lab_pin.sym} 80 -670 0 1 {name=l2 sig_type=std_logic lab=tail}
N 40 -720 20 -720 {lab=g_p}
C {lab_pin.sym} 20 -720 0 0 {name=l3 sig_type=std_logic lab=g_p}
N 80 -720 160 -720 {lab=vss}
C {lab_pin.sym} 160 -720 0 1 {name=l4 sig_type=std_logic lab=vss}
T {pair, 12 x 4u at 0.6 mA each,
sized for start-up gain} 20 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -720 0 0 {name=M2
l=0.13u
w=48u
ng=12
m=1
as=10.32p
ad=9.12p
ps=61.16u
pd=52.56u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 -750 380 -770 {lab=d_n}
C {lab_pin.sym} 380 -770 0 1 {name=l5 sig_type=std_logic lab=d_n}
N 380 -690 380 -670 {lab=tail}
C {lab_pin.sym} 380 -670 0 1 {name=l6 sig_type=std_logic lab=tail}
N 340 -720 320 -720 {lab=g_n}
C {lab_pin.sym} 320 -720 0 0 {name=l7 sig_type=std_logic lab=g_n}
N 380 -720 460 -720 {lab=vss}
C {lab_pin.sym} 460 -720 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pair, same as M1} 320 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 -440 0 0 {name=M3
l=0.5u
w=112u
ng=28
m=1
as=22.48p
ad=21.28p
ps=131.24u
pd=122.64u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 230 -470 230 -490 {lab=tail}
C {lab_pin.sym} 230 -490 0 1 {name=l9 sig_type=std_logic lab=tail}
N 230 -410 230 -390 {lab=vss}
C {lab_pin.sym} 230 -390 0 1 {name=l10 sig_type=std_logic lab=vss}
N 190 -440 170 -440 {lab=ntail}
C {lab_pin.sym} 170 -440 0 0 {name=l11 sig_type=std_logic lab=ntail}
N 230 -440 310 -440 {lab=vss}
C {lab_pin.sym} 310 -440 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tail, 28 fingers of the 4u
reference unit, 14 x 100 uA, for
the extracted tank's lower Rp} 170 -370 0 0 0.25 0.25 {}
T {Varactors} 700 -880 0 0 0.4 0.4 {layer=4}
L 4 700 -850 1100 -850 {}
C {sg13g2_pr/cap_cmim.sym} 760 -720 0 0 {name=C1[3:0]
model=cap_cmim
w=22.36e-6
l=22.36e-6
m=1
spiceprefix=X}
N 760 -750 760 -770 {lab=d_p}
C {lab_pin.sym} 760 -770 0 1 {name=l13 sig_type=std_logic lab=d_p}
N 760 -690 760 -670 {lab=vgate_p}
C {lab_pin.sym} 760 -670 0 1 {name=l14 sig_type=std_logic lab=vgate_p}
T {coupling, 3 pF, large against the
varactor, as four 22.36u squares because
the kit's MIM generator stops at 30u} 720 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -720 0 0 {name=C2[3:0]
model=cap_cmim
w=22.36e-6
l=22.36e-6
m=1
spiceprefix=X}
N 1000 -750 1000 -770 {lab=d_n}
C {lab_pin.sym} 1000 -770 0 1 {name=l15 sig_type=std_logic lab=d_n}
N 1000 -690 1000 -670 {lab=vgate_n}
C {lab_pin.sym} 1000 -670 0 1 {name=l16 sig_type=std_logic lab=vgate_n}
T {coupling, same as C1} 960 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -440 0 0 {name=M4
l=0.5u
w=220u
ng=44
m=1
as=43.3p
ad=41.8p
ps=247.32u
pd=236.72u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 780 -470 780 -490 {lab=vss}
C {lab_pin.sym} 780 -490 0 1 {name=l17 sig_type=std_logic lab=vss}
N 780 -410 780 -390 {lab=vss}
C {lab_pin.sym} 780 -390 0 1 {name=l18 sig_type=std_logic lab=vss}
N 740 -440 720 -440 {lab=vgate_p}
C {lab_pin.sym} 720 -440 0 0 {name=l19 sig_type=std_logic lab=vgate_p}
N 780 -440 860 -440 {lab=vtune}
C {lab_pin.sym} 860 -440 0 1 {name=l20 sig_type=std_logic lab=vtune}
T {varactor, own n-well, sets the fine
range. 44 fingers, sized on the extracted
tank for the band's tuning range} 720 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -440 0 0 {name=M5
l=0.5u
w=220u
ng=44
m=1
as=43.3p
ad=41.8p
ps=247.32u
pd=236.72u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1080 -470 1080 -490 {lab=vss}
C {lab_pin.sym} 1080 -490 0 1 {name=l21 sig_type=std_logic lab=vss}
N 1080 -410 1080 -390 {lab=vss}
C {lab_pin.sym} 1080 -390 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1040 -440 1020 -440 {lab=vgate_n}
C {lab_pin.sym} 1020 -440 0 0 {name=l23 sig_type=std_logic lab=vgate_n}
N 1080 -440 1160 -440 {lab=vtune}
C {lab_pin.sym} 1160 -440 0 1 {name=l24 sig_type=std_logic lab=vtune}
T {varactor, same as M4} 1020 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1320 -720 0 0 {name=R1
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1320 -750 1320 -770 {lab=vgate_p}
C {lab_pin.sym} 1320 -770 0 1 {name=l25 sig_type=std_logic lab=vgate_p}
N 1320 -690 1320 -670 {lab=vvar}
C {lab_pin.sym} 1320 -670 0 1 {name=l26 sig_type=std_logic lab=vvar}
T {gate bias, 20k, far above
1/wC at 6.9 GHz} 1280 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1560 -720 0 0 {name=R2
w=0.5e-6
l=38.65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1560 -750 1560 -770 {lab=vgate_n}
C {lab_pin.sym} 1560 -770 0 1 {name=l27 sig_type=std_logic lab=vgate_n}
N 1560 -690 1560 -670 {lab=vvar}
C {lab_pin.sym} 1560 -670 0 1 {name=l28 sig_type=std_logic lab=vvar}
T {gate bias, same as R1} 1520 -650 0 0 0.25 0.25 {}
T {Coarse bank} 0 -260 0 0 0.4 0.4 {layer=4}
L 4 0 -230 400 -230 {}
C {sg13g2_pr/cap_cmim.sym} 60 -100 0 0 {name=C3
model=cap_cmim
w=8.05e-6
l=8.05e-6
m=1
spiceprefix=X}
N 60 -130 60 -150 {lab=d_p}
C {lab_pin.sym} 60 -150 0 1 {name=l29 sig_type=std_logic lab=d_p}
N 60 -70 60 -50 {lab=b0_p}
C {lab_pin.sym} 60 -50 0 1 {name=l30 sig_type=std_logic lab=b0_p}
T {bit 0, 0.1 pF step, sized with the
0.89 nH winding for the extracted
tank's code spread} 20 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M6
l=0.13u
w=15u
ng=3
m=1
as=3.6p
ad=3.6p
ps=21.44u
pd=21.44u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 320 -130 320 -150 {lab=b0_p}
C {lab_pin.sym} 320 -150 0 1 {name=l31 sig_type=std_logic lab=b0_p}
N 320 -70 320 -50 {lab=b0_n}
C {lab_pin.sym} 320 -50 0 1 {name=l32 sig_type=std_logic lab=b0_n}
N 280 -100 260 -100 {lab=cb0}
C {lab_pin.sym} 260 -100 0 0 {name=l33 sig_type=std_logic lab=cb0}
N 320 -100 400 -100 {lab=vss}
C {lab_pin.sym} 400 -100 0 1 {name=l34 sig_type=std_logic lab=vss}
T {bit 0 switch, 15u, Ron
near 45 ohm at 1.2 V} 260 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 560 -100 0 0 {name=C4
model=cap_cmim
w=8.05e-6
l=8.05e-6
m=1
spiceprefix=X}
N 560 -130 560 -150 {lab=d_n}
C {lab_pin.sym} 560 -150 0 1 {name=l35 sig_type=std_logic lab=d_n}
N 560 -70 560 -50 {lab=b0_n}
C {lab_pin.sym} 560 -50 0 1 {name=l36 sig_type=std_logic lab=b0_n}
T {bit 0, same as C3, top plate on the
drain, so the bank mirrors in layout} 520 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=R3
w=0.5e-6
l=58.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 800 -130 800 -150 {lab=b0_p}
C {lab_pin.sym} 800 -150 0 1 {name=l37 sig_type=std_logic lab=b0_p}
N 800 -70 800 -50 {lab=rest0}
C {lab_pin.sym} 800 -50 0 1 {name=l38 sig_type=std_logic lab=rest0}
T {rest level from the bit
inverter, 30k, far above 1/wC} 760 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 -100 0 0 {name=R4
w=0.5e-6
l=58.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1040 -130 1040 -150 {lab=b0_n}
C {lab_pin.sym} 1040 -150 0 1 {name=l39 sig_type=std_logic lab=b0_n}
N 1040 -70 1040 -50 {lab=rest0}
C {lab_pin.sym} 1040 -50 0 1 {name=l40 sig_type=std_logic lab=rest0}
T {same as R3} 1000 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 60 200 0 0 {name=C5
model=cap_cmim
w=14.14e-6
l=14.14e-6
m=1
spiceprefix=X}
N 60 170 60 150 {lab=d_p}
C {lab_pin.sym} 60 150 0 1 {name=l41 sig_type=std_logic lab=d_p}
N 60 230 60 250 {lab=b1_p}
C {lab_pin.sym} 60 250 0 1 {name=l42 sig_type=std_logic lab=b1_p}
T {bit 1, 0.3 pF, 3 x bit 0} 20 270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M7
l=0.13u
w=30u
ng=6
m=1
as=7.2p
ad=5.7p
ps=42.88u
pd=32.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 320 170 320 150 {lab=b1_p}
C {lab_pin.sym} 320 150 0 1 {name=l43 sig_type=std_logic lab=b1_p}
N 320 230 320 250 {lab=b1_n}
C {lab_pin.sym} 320 250 0 1 {name=l44 sig_type=std_logic lab=b1_n}
N 280 200 260 200 {lab=cb1}
C {lab_pin.sym} 260 200 0 0 {name=l45 sig_type=std_logic lab=cb1}
N 320 200 400 200 {lab=vss}
C {lab_pin.sym} 400 200 0 1 {name=l46 sig_type=std_logic lab=vss}
T {bit 1 switch, 30u, 2 x bit 0,
keeps the bank's Q at its
larger capacitor} 260 270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 560 200 0 0 {name=C6
model=cap_cmim
w=14.14e-6
l=14.14e-6
m=1
spiceprefix=X}
N 560 170 560 150 {lab=d_n}
C {lab_pin.sym} 560 150 0 1 {name=l47 sig_type=std_logic lab=d_n}
N 560 230 560 250 {lab=b1_n}
C {lab_pin.sym} 560 250 0 1 {name=l48 sig_type=std_logic lab=b1_n}
T {bit 1, same as C5, top plate on the
drain, so the bank mirrors in layout} 520 270 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R5
w=0.5e-6
l=58.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 800 170 800 150 {lab=b1_p}
C {lab_pin.sym} 800 150 0 1 {name=l49 sig_type=std_logic lab=b1_p}
N 800 230 800 250 {lab=rest1}
C {lab_pin.sym} 800 250 0 1 {name=l50 sig_type=std_logic lab=rest1}
T {rest level from the bit
inverter, 30k, far above 1/wC} 760 270 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=R6
w=0.5e-6
l=58.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1040 170 1040 150 {lab=b1_n}
C {lab_pin.sym} 1040 150 0 1 {name=l51 sig_type=std_logic lab=b1_n}
N 1040 230 1040 250 {lab=rest1}
C {lab_pin.sym} 1040 250 0 1 {name=l52 sig_type=std_logic lab=rest1}
T {same as R5} 1000 270 0 0 0.25 0.25 {}
T {Decoupling} 1300 -260 0 0 0.4 0.4 {layer=4}
L 4 1300 -230 1700 -230 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -100 0 0 {name=C7
model=cap_cmim
w=25.77e-6
l=25.77e-6
m=1
spiceprefix=X}
N 1360 -130 1360 -150 {lab=vdd}
C {lab_pin.sym} 1360 -150 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 1360 -70 1360 -50 {lab=vss}
C {lab_pin.sym} 1360 -50 0 1 {name=l54 sig_type=std_logic lab=vss}
T {local supply, 1 pF} 1320 -30 0 0 0.25 0.25 {}
T {Bank rest levels} 0 460 0 0 0.4 0.4 {layer=4}
L 4 0 490 400 490 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 620 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 80 590 80 570 {lab=vbank}
C {lab_pin.sym} 80 570 0 1 {name=l55 sig_type=std_logic lab=vbank}
N 80 650 80 670 {lab=rest0}
C {lab_pin.sym} 80 670 0 1 {name=l56 sig_type=std_logic lab=rest0}
N 40 620 20 620 {lab=cb0}
C {lab_pin.sym} 20 620 0 0 {name=l57 sig_type=std_logic lab=cb0}
N 80 620 160 620 {lab=vbank}
C {lab_pin.sym} 160 620 0 1 {name=l58 sig_type=std_logic lab=vbank}
T {bit 0 inverter on vbank,
loaded by leakage only} 20 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 620 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 590 380 570 {lab=rest0}
C {lab_pin.sym} 380 570 0 1 {name=l59 sig_type=std_logic lab=rest0}
N 380 650 380 670 {lab=vss}
C {lab_pin.sym} 380 670 0 1 {name=l60 sig_type=std_logic lab=vss}
N 340 620 320 620 {lab=cb0}
C {lab_pin.sym} 320 620 0 0 {name=l61 sig_type=std_logic lab=cb0}
N 380 620 460 620 {lab=vss}
C {lab_pin.sym} 460 620 0 1 {name=l62 sig_type=std_logic lab=vss}
T {bit 0 inverter, pulls the
rest level to vss when on} 320 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 620 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 680 590 680 570 {lab=vbank}
C {lab_pin.sym} 680 570 0 1 {name=l63 sig_type=std_logic lab=vbank}
N 680 650 680 670 {lab=rest1}
C {lab_pin.sym} 680 670 0 1 {name=l64 sig_type=std_logic lab=rest1}
N 640 620 620 620 {lab=cb1}
C {lab_pin.sym} 620 620 0 0 {name=l65 sig_type=std_logic lab=cb1}
N 680 620 760 620 {lab=vbank}
C {lab_pin.sym} 760 620 0 1 {name=l66 sig_type=std_logic lab=vbank}
T {bit 1 inverter, same as M8} 620 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 620 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 980 590 980 570 {lab=rest1}
C {lab_pin.sym} 980 570 0 1 {name=l67 sig_type=std_logic lab=rest1}
N 980 650 980 670 {lab=vss}
C {lab_pin.sym} 980 670 0 1 {name=l68 sig_type=std_logic lab=vss}
N 940 620 920 620 {lab=cb1}
C {lab_pin.sym} 920 620 0 0 {name=l69 sig_type=std_logic lab=cb1}
N 980 620 1060 620 {lab=vss}
C {lab_pin.sym} 1060 620 0 1 {name=l70 sig_type=std_logic lab=vss}
T {bit 1 inverter, same as M9} 920 690 0 0 0.25 0.25 {}
T {Tail damping} 1300 460 0 0 0.4 0.4 {layer=4}
L 4 1300 490 1700 490 {}
C {sg13g2_pr/cap_cmim.sym} 1360 620 0 0 {name=C10
model=cap_cmim
w=2.577e-05
l=2.577e-05
m=1
spiceprefix=X}
N 1360 590 1360 570 {lab=tail}
C {lab_pin.sym} 1360 570 0 1 {name=l71 sig_type=std_logic lab=tail}
N 1360 650 1360 670 {lab=damp}
C {lab_pin.sym} 1360 670 0 1 {name=l72 sig_type=std_logic lab=damp}
T {1 pF, holds the tail near
vss at the gate-loop mode} 1320 690 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1600 620 0 0 {name=R7
w=4e-06
l=8e-07
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1600 590 1600 570 {lab=damp}
C {lab_pin.sym} 1600 570 0 1 {name=l73 sig_type=std_logic lab=damp}
N 1600 650 1600 670 {lab=vss}
C {lab_pin.sym} 1600 670 0 1 {name=l74 sig_type=std_logic lab=vss}
T {about 50 ohm, damps the
common-mode gate loop,
in which the pair follows
into the tail capacitance} 1560 690 0 0 0.25 0.25 {}
