v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch  reference, gated mirror lines and gate biases
------------------------------------------------------------} -40 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -500 -900 0 0 {name=p1 lab=ibias sim_pinnumber=1}
C {ipin.sym} -500 -870 0 0 {name=p2 lab=en_lo sim_pinnumber=2}
C {ipin.sym} -500 -840 0 0 {name=p3 lab=en_hi sim_pinnumber=3}
C {opin.sym} -500 -810 0 0 {name=p4 lab=ntail_lo sim_pinnumber=4}
C {opin.sym} -500 -780 0 0 {name=p5 lab=ntail_hi sim_pinnumber=5}
C {opin.sym} -500 -750 0 0 {name=p6 lab=vg_lo sim_pinnumber=6}
C {opin.sym} -500 -720 0 0 {name=p7 lab=vg_hi sim_pinnumber=7}
C {opin.sym} -500 -690 0 0 {name=p8 lab=nbuf_lo sim_pinnumber=8}
C {opin.sym} -500 -660 0 0 {name=p9 lab=nbuf_hi sim_pinnumber=9}
C {opin.sym} -500 -630 0 0 {name=p10 lab=vvar sim_pinnumber=10}
C {iopin.sym} -500 -600 0 0 {name=p11 lab=vdd sim_pinnumber=11}
C {iopin.sym} -500 -570 0 0 {name=p12 lab=vss sim_pinnumber=12}
T {Reference and enables} 0 -880 0 0 0.4 0.4 {layer=4}
L 4 0 -850 400 -850 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -720 0 0 {name=M1
l=0.5u
w=8u
ng=2
m=1
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 80 -750 80 -770 {lab=ibias}
C {lab_pin.sym} 80 -770 0 1 {name=l17 sig_type=std_logic lab=ibias}
N 80 -690 80 -670 {lab=vss}
C {lab_pin.sym} 80 -670 0 1 {name=l19 sig_type=std_logic lab=vss}
N 40 -720 20 -720 {lab=ibias}
C {lab_pin.sym} 20 -720 0 0 {name=l21 sig_type=std_logic lab=ibias}
N 80 -720 160 -720 {lab=vss}
C {lab_pin.sym} 160 -720 0 1 {name=l23 sig_type=std_logic lab=vss}
T {reference unit, 2 x 4u,
Vdsat 0.2 V at 100 uA} 20 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -740 0 0 {name=M2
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
N 380 -770 380 -790 {lab=vdd}
C {lab_pin.sym} 380 -790 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 380 -710 380 -690 {lab=en_lo_b}
C {lab_pin.sym} 380 -690 0 1 {name=l29 sig_type=std_logic lab=en_lo_b}
N 340 -740 320 -740 {lab=en_lo}
C {lab_pin.sym} 320 -740 0 0 {name=l31 sig_type=std_logic lab=en_lo}
N 380 -740 460 -740 {lab=vdd}
C {lab_pin.sym} 460 -740 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {inverter, small, drives
switch gates only} 320 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -540 0 0 {name=M3
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 -570 380 -590 {lab=en_lo_b}
C {lab_pin.sym} 380 -590 0 1 {name=l37 sig_type=std_logic lab=en_lo_b}
N 380 -510 380 -490 {lab=vss}
C {lab_pin.sym} 380 -490 0 1 {name=l39 sig_type=std_logic lab=vss}
N 340 -540 320 -540 {lab=en_lo}
C {lab_pin.sym} 320 -540 0 0 {name=l41 sig_type=std_logic lab=en_lo}
N 380 -540 460 -540 {lab=vss}
C {lab_pin.sym} 460 -540 0 1 {name=l43 sig_type=std_logic lab=vss}
T {inverter, small, drives
switch gates only} 320 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -740 0 0 {name=M4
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
N 640 -770 640 -790 {lab=vdd}
C {lab_pin.sym} 640 -790 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 640 -710 640 -690 {lab=en_hi_b}
C {lab_pin.sym} 640 -690 0 1 {name=l49 sig_type=std_logic lab=en_hi_b}
N 600 -740 580 -740 {lab=en_hi}
C {lab_pin.sym} 580 -740 0 0 {name=l51 sig_type=std_logic lab=en_hi}
N 640 -740 720 -740 {lab=vdd}
C {lab_pin.sym} 720 -740 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {inverter, small, drives
switch gates only} 580 -670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -540 0 0 {name=M5
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 640 -570 640 -590 {lab=en_hi_b}
C {lab_pin.sym} 640 -590 0 1 {name=l57 sig_type=std_logic lab=en_hi_b}
N 640 -510 640 -490 {lab=vss}
C {lab_pin.sym} 640 -490 0 1 {name=l59 sig_type=std_logic lab=vss}
N 600 -540 580 -540 {lab=en_hi}
C {lab_pin.sym} 580 -540 0 0 {name=l61 sig_type=std_logic lab=en_hi}
N 640 -540 720 -540 {lab=vss}
C {lab_pin.sym} 720 -540 0 1 {name=l63 sig_type=std_logic lab=vss}
T {inverter, small, drives
switch gates only} 580 -470 0 0 0.25 0.25 {}
T {Gated mirror lines} 900 -880 0 0 0.4 0.4 {layer=4}
L 4 900 -850 1300 -850 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -720 0 0 {name=M6
l=0.13u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 980 -750 980 -770 {lab=ibias}
C {lab_pin.sym} 980 -770 0 1 {name=l69 sig_type=std_logic lab=ibias}
N 980 -690 980 -670 {lab=ntail_lo}
C {lab_pin.sym} 980 -670 0 1 {name=l71 sig_type=std_logic lab=ntail_lo}
N 940 -720 920 -720 {lab=en_lo}
C {lab_pin.sym} 920 -720 0 0 {name=l73 sig_type=std_logic lab=en_lo}
N 980 -720 1060 -720 {lab=vss}
C {lab_pin.sym} 1060 -720 0 1 {name=l75 sig_type=std_logic lab=vss}
T {pass, small, the line
slews on 100 uA anyway} 920 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -720 0 0 {name=M7
l=0.13u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1280 -750 1280 -770 {lab=ntail_lo}
C {lab_pin.sym} 1280 -770 0 1 {name=l79 sig_type=std_logic lab=ntail_lo}
N 1280 -690 1280 -670 {lab=ibias}
C {lab_pin.sym} 1280 -670 0 1 {name=l81 sig_type=std_logic lab=ibias}
N 1240 -720 1220 -720 {lab=en_lo_b}
C {lab_pin.sym} 1220 -720 0 0 {name=l83 sig_type=std_logic lab=en_lo_b}
N 1280 -720 1360 -720 {lab=vdd}
C {lab_pin.sym} 1360 -720 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {pass, 2 x the NMOS} 1220 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -440 0 0 {name=M8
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
N 980 -470 980 -490 {lab=ntail_lo}
C {lab_pin.sym} 980 -490 0 1 {name=l89 sig_type=std_logic lab=ntail_lo}
N 980 -410 980 -390 {lab=vss}
C {lab_pin.sym} 980 -390 0 1 {name=l91 sig_type=std_logic lab=vss}
N 940 -440 920 -440 {lab=en_lo_b}
C {lab_pin.sym} 920 -440 0 0 {name=l93 sig_type=std_logic lab=en_lo_b}
N 980 -440 1060 -440 {lab=vss}
C {lab_pin.sym} 1060 -440 0 1 {name=l95 sig_type=std_logic lab=vss}
T {pull-down, gate load only} 920 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -440 0 0 {name=C1
model=cap_cmim
w=8.11e-6
l=8.11e-6
m=1
spiceprefix=X}
N 1260 -470 1260 -490 {lab=ntail_lo}
C {lab_pin.sym} 1260 -490 0 1 {name=l99 sig_type=std_logic lab=ntail_lo}
N 1260 -410 1260 -390 {lab=vss}
C {lab_pin.sym} 1260 -390 0 1 {name=l101 sig_type=std_logic lab=vss}
T {line decoupling, 0.1 pF,
gate load dominates} 1220 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -720 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 -750 1620 -770 {lab=ibias}
C {lab_pin.sym} 1620 -770 0 1 {name=l105 sig_type=std_logic lab=ibias}
N 1620 -690 1620 -670 {lab=nbuf_lo}
C {lab_pin.sym} 1620 -670 0 1 {name=l107 sig_type=std_logic lab=nbuf_lo}
N 1580 -720 1560 -720 {lab=en_lo}
C {lab_pin.sym} 1560 -720 0 0 {name=l109 sig_type=std_logic lab=en_lo}
N 1620 -720 1700 -720 {lab=vss}
C {lab_pin.sym} 1700 -720 0 1 {name=l111 sig_type=std_logic lab=vss}
T {pass, small, the line
slews on 100 uA anyway} 1560 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -720 0 0 {name=M10
l=0.13u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1920 -750 1920 -770 {lab=nbuf_lo}
C {lab_pin.sym} 1920 -770 0 1 {name=l115 sig_type=std_logic lab=nbuf_lo}
N 1920 -690 1920 -670 {lab=ibias}
C {lab_pin.sym} 1920 -670 0 1 {name=l117 sig_type=std_logic lab=ibias}
N 1880 -720 1860 -720 {lab=en_lo_b}
C {lab_pin.sym} 1860 -720 0 0 {name=l119 sig_type=std_logic lab=en_lo_b}
N 1920 -720 2000 -720 {lab=vdd}
C {lab_pin.sym} 2000 -720 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {pass, 2 x the NMOS} 1860 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -440 0 0 {name=M11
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
N 1620 -470 1620 -490 {lab=nbuf_lo}
C {lab_pin.sym} 1620 -490 0 1 {name=l125 sig_type=std_logic lab=nbuf_lo}
N 1620 -410 1620 -390 {lab=vss}
C {lab_pin.sym} 1620 -390 0 1 {name=l127 sig_type=std_logic lab=vss}
N 1580 -440 1560 -440 {lab=en_lo_b}
C {lab_pin.sym} 1560 -440 0 0 {name=l129 sig_type=std_logic lab=en_lo_b}
N 1620 -440 1700 -440 {lab=vss}
C {lab_pin.sym} 1700 -440 0 1 {name=l131 sig_type=std_logic lab=vss}
T {pull-down, gate load only} 1560 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -440 0 0 {name=C2
model=cap_cmim
w=8.11e-6
l=8.11e-6
m=1
spiceprefix=X}
N 1900 -470 1900 -490 {lab=nbuf_lo}
C {lab_pin.sym} 1900 -490 0 1 {name=l135 sig_type=std_logic lab=nbuf_lo}
N 1900 -410 1900 -390 {lab=vss}
C {lab_pin.sym} 1900 -390 0 1 {name=l137 sig_type=std_logic lab=vss}
T {line decoupling, 0.1 pF,
gate load dominates} 1860 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -720 0 0 {name=M12
l=0.13u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2260 -750 2260 -770 {lab=ibias}
C {lab_pin.sym} 2260 -770 0 1 {name=l141 sig_type=std_logic lab=ibias}
N 2260 -690 2260 -670 {lab=ntail_hi}
C {lab_pin.sym} 2260 -670 0 1 {name=l143 sig_type=std_logic lab=ntail_hi}
N 2220 -720 2200 -720 {lab=en_hi}
C {lab_pin.sym} 2200 -720 0 0 {name=l145 sig_type=std_logic lab=en_hi}
N 2260 -720 2340 -720 {lab=vss}
C {lab_pin.sym} 2340 -720 0 1 {name=l147 sig_type=std_logic lab=vss}
T {pass, small, the line
slews on 100 uA anyway} 2200 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 -720 0 0 {name=M13
l=0.13u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2560 -750 2560 -770 {lab=ntail_hi}
C {lab_pin.sym} 2560 -770 0 1 {name=l151 sig_type=std_logic lab=ntail_hi}
N 2560 -690 2560 -670 {lab=ibias}
C {lab_pin.sym} 2560 -670 0 1 {name=l153 sig_type=std_logic lab=ibias}
N 2520 -720 2500 -720 {lab=en_hi_b}
C {lab_pin.sym} 2500 -720 0 0 {name=l155 sig_type=std_logic lab=en_hi_b}
N 2560 -720 2640 -720 {lab=vdd}
C {lab_pin.sym} 2640 -720 0 1 {name=l157 sig_type=std_logic lab=vdd}
T {pass, 2 x the NMOS} 2500 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -440 0 0 {name=M14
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
N 2260 -470 2260 -490 {lab=ntail_hi}
C {lab_pin.sym} 2260 -490 0 1 {name=l161 sig_type=std_logic lab=ntail_hi}
N 2260 -410 2260 -390 {lab=vss}
C {lab_pin.sym} 2260 -390 0 1 {name=l163 sig_type=std_logic lab=vss}
N 2220 -440 2200 -440 {lab=en_hi_b}
C {lab_pin.sym} 2200 -440 0 0 {name=l165 sig_type=std_logic lab=en_hi_b}
N 2260 -440 2340 -440 {lab=vss}
C {lab_pin.sym} 2340 -440 0 1 {name=l167 sig_type=std_logic lab=vss}
T {pull-down, gate load only} 2200 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2540 -440 0 0 {name=C3
model=cap_cmim
w=8.11e-6
l=8.11e-6
m=1
spiceprefix=X}
N 2540 -470 2540 -490 {lab=ntail_hi}
C {lab_pin.sym} 2540 -490 0 1 {name=l171 sig_type=std_logic lab=ntail_hi}
N 2540 -410 2540 -390 {lab=vss}
C {lab_pin.sym} 2540 -390 0 1 {name=l173 sig_type=std_logic lab=vss}
T {line decoupling, 0.1 pF,
gate load dominates} 2500 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -720 0 0 {name=M15
l=0.13u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2900 -750 2900 -770 {lab=ibias}
C {lab_pin.sym} 2900 -770 0 1 {name=l177 sig_type=std_logic lab=ibias}
N 2900 -690 2900 -670 {lab=nbuf_hi}
C {lab_pin.sym} 2900 -670 0 1 {name=l179 sig_type=std_logic lab=nbuf_hi}
N 2860 -720 2840 -720 {lab=en_hi}
C {lab_pin.sym} 2840 -720 0 0 {name=l181 sig_type=std_logic lab=en_hi}
N 2900 -720 2980 -720 {lab=vss}
C {lab_pin.sym} 2980 -720 0 1 {name=l183 sig_type=std_logic lab=vss}
T {pass, small, the line
slews on 100 uA anyway} 2840 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -720 0 0 {name=M16
l=0.13u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3200 -750 3200 -770 {lab=nbuf_hi}
C {lab_pin.sym} 3200 -770 0 1 {name=l187 sig_type=std_logic lab=nbuf_hi}
N 3200 -690 3200 -670 {lab=ibias}
C {lab_pin.sym} 3200 -670 0 1 {name=l189 sig_type=std_logic lab=ibias}
N 3160 -720 3140 -720 {lab=en_hi_b}
C {lab_pin.sym} 3140 -720 0 0 {name=l191 sig_type=std_logic lab=en_hi_b}
N 3200 -720 3280 -720 {lab=vdd}
C {lab_pin.sym} 3280 -720 0 1 {name=l193 sig_type=std_logic lab=vdd}
T {pass, 2 x the NMOS} 3140 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -440 0 0 {name=M17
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
N 2900 -470 2900 -490 {lab=nbuf_hi}
C {lab_pin.sym} 2900 -490 0 1 {name=l197 sig_type=std_logic lab=nbuf_hi}
N 2900 -410 2900 -390 {lab=vss}
C {lab_pin.sym} 2900 -390 0 1 {name=l199 sig_type=std_logic lab=vss}
N 2860 -440 2840 -440 {lab=en_hi_b}
C {lab_pin.sym} 2840 -440 0 0 {name=l201 sig_type=std_logic lab=en_hi_b}
N 2900 -440 2980 -440 {lab=vss}
C {lab_pin.sym} 2980 -440 0 1 {name=l203 sig_type=std_logic lab=vss}
T {pull-down, gate load only} 2840 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3180 -440 0 0 {name=C4
model=cap_cmim
w=8.11e-6
l=8.11e-6
m=1
spiceprefix=X}
N 3180 -470 3180 -490 {lab=nbuf_hi}
C {lab_pin.sym} 3180 -490 0 1 {name=l207 sig_type=std_logic lab=nbuf_hi}
N 3180 -410 3180 -390 {lab=vss}
C {lab_pin.sym} 3180 -390 0 1 {name=l209 sig_type=std_logic lab=vss}
T {line decoupling, 0.1 pF,
gate load dominates} 3140 -370 0 0 0.25 0.25 {}
T {Gate-bias replicas} 0 -260 0 0 0.4 0.4 {layer=4}
L 4 0 -230 400 -230 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -40 0 0 {name=M18
l=0.5u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 80 -70 80 -90 {lab=pgate}
C {lab_pin.sym} 80 -90 0 1 {name=l215 sig_type=std_logic lab=pgate}
N 80 -10 80 10 {lab=vss}
C {lab_pin.sym} 80 10 0 1 {name=l217 sig_type=std_logic lab=vss}
N 40 -40 20 -40 {lab=ibias}
C {lab_pin.sym} 20 -40 0 0 {name=l219 sig_type=std_logic lab=ibias}
N 80 -40 160 -40 {lab=vss}
C {lab_pin.sym} 160 -40 0 1 {name=l221 sig_type=std_logic lab=vss}
T {half unit, one 4u
finger, 50 uA} 20 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -120 0 0 {name=M19
l=0.5u
w=32u
ng=8
m=1
as=7.28p
ad=6.08p
ps=43.64u
pd=35.04u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 -150 380 -170 {lab=vdd}
C {lab_pin.sym} 380 -170 0 1 {name=l225 sig_type=std_logic lab=vdd}
N 380 -90 380 -70 {lab=pgate}
C {lab_pin.sym} 380 -70 0 1 {name=l227 sig_type=std_logic lab=pgate}
N 340 -120 320 -120 {lab=pgate}
C {lab_pin.sym} 320 -120 0 0 {name=l229 sig_type=std_logic lab=pgate}
N 380 -120 460 -120 {lab=vdd}
C {lab_pin.sym} 460 -120 0 1 {name=l231 sig_type=std_logic lab=vdd}
T {PMOS diode, wide
for low Vdsat} 320 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -120 0 0 {name=M20
l=0.5u
w=32u
ng=8
m=1
as=7.28p
ad=6.08p
ps=43.64u
pd=35.04u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 680 -150 680 -170 {lab=vdd}
C {lab_pin.sym} 680 -170 0 1 {name=l235 sig_type=std_logic lab=vdd}
N 680 -90 680 -70 {lab=vg_lo}
C {lab_pin.sym} 680 -70 0 1 {name=l237 sig_type=std_logic lab=vg_lo}
N 640 -120 620 -120 {lab=pgate}
C {lab_pin.sym} 620 -120 0 0 {name=l239 sig_type=std_logic lab=pgate}
N 680 -120 760 -120 {lab=vdd}
C {lab_pin.sym} 760 -120 0 1 {name=l241 sig_type=std_logic lab=vdd}
T {source, same as M19} 620 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 120 0 0 {name=M21
l=0.13u
w=0.96u
ng=1
m=1
as=0.3264p
ad=0.3264p
ps=2.6u
pd=2.6u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 680 90 680 70 {lab=vg_lo}
C {lab_pin.sym} 680 70 0 1 {name=l245 sig_type=std_logic lab=vg_lo}
N 680 150 680 170 {lab=rep_lo}
C {lab_pin.sym} 680 170 0 1 {name=l247 sig_type=std_logic lab=rep_lo}
N 640 120 620 120 {lab=vg_lo}
C {lab_pin.sym} 620 120 0 0 {name=l249 sig_type=std_logic lab=vg_lo}
N 680 120 760 120 {lab=vss}
C {lab_pin.sym} 760 120 0 1 {name=l251 sig_type=std_logic lab=vss}
T {pair replica, 50 uA at
the low pair density} 620 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 680 360 0 0 {name=R1
w=1e-6
l=19.08e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 680 330 680 310 {lab=rep_lo}
C {lab_pin.sym} 680 310 0 1 {name=l255 sig_type=std_logic lab=rep_lo}
N 680 390 680 410 {lab=vss}
C {lab_pin.sym} 680 410 0 1 {name=l257 sig_type=std_logic lab=vss}
T {tail headroom, 0.25 V} 640 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 120 0 0 {name=C5
model=cap_cmim
w=44.67e-6
l=44.67e-6
m=1
spiceprefix=X}
N 900 90 900 70 {lab=vg_lo}
C {lab_pin.sym} 900 70 0 1 {name=l261 sig_type=std_logic lab=vg_lo}
N 900 150 900 170 {lab=vss}
C {lab_pin.sym} 900 170 0 1 {name=l263 sig_type=std_logic lab=vss}
T {centre-tap decoupling,
3 pF} 860 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -120 0 0 {name=M22
l=0.5u
w=32u
ng=8
m=1
as=7.28p
ad=6.08p
ps=43.64u
pd=35.04u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1180 -150 1180 -170 {lab=vdd}
C {lab_pin.sym} 1180 -170 0 1 {name=l267 sig_type=std_logic lab=vdd}
N 1180 -90 1180 -70 {lab=vg_hi}
C {lab_pin.sym} 1180 -70 0 1 {name=l269 sig_type=std_logic lab=vg_hi}
N 1140 -120 1120 -120 {lab=pgate}
C {lab_pin.sym} 1120 -120 0 0 {name=l271 sig_type=std_logic lab=pgate}
N 1180 -120 1260 -120 {lab=vdd}
C {lab_pin.sym} 1260 -120 0 1 {name=l273 sig_type=std_logic lab=vdd}
T {source, same as M19} 1120 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 120 0 0 {name=M23
l=0.13u
w=1.07u
ng=1
m=1
as=0.3638p
ad=0.3638p
ps=2.82u
pd=2.82u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1180 90 1180 70 {lab=vg_hi}
C {lab_pin.sym} 1180 70 0 1 {name=l277 sig_type=std_logic lab=vg_hi}
N 1180 150 1180 170 {lab=rep_hi}
C {lab_pin.sym} 1180 170 0 1 {name=l279 sig_type=std_logic lab=rep_hi}
N 1140 120 1120 120 {lab=vg_hi}
C {lab_pin.sym} 1120 120 0 0 {name=l281 sig_type=std_logic lab=vg_hi}
N 1180 120 1260 120 {lab=vss}
C {lab_pin.sym} 1260 120 0 1 {name=l283 sig_type=std_logic lab=vss}
T {pair replica, 50 uA at
the high pair density} 1120 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1180 360 0 0 {name=R2
w=1e-6
l=19.08e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1180 330 1180 310 {lab=rep_hi}
C {lab_pin.sym} 1180 310 0 1 {name=l287 sig_type=std_logic lab=rep_hi}
N 1180 390 1180 410 {lab=vss}
C {lab_pin.sym} 1180 410 0 1 {name=l289 sig_type=std_logic lab=vss}
T {tail headroom, 0.25 V} 1140 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 120 0 0 {name=C6
model=cap_cmim
w=44.67e-6
l=44.67e-6
m=1
spiceprefix=X}
N 1400 90 1400 70 {lab=vg_hi}
C {lab_pin.sym} 1400 70 0 1 {name=l293 sig_type=std_logic lab=vg_hi}
N 1400 150 1400 170 {lab=vss}
C {lab_pin.sym} 1400 170 0 1 {name=l295 sig_type=std_logic lab=vss}
T {centre-tap decoupling,
3 pF} 1360 190 0 0 0.25 0.25 {}
T {Varactor bias} 1700 -260 0 0 0.4 0.4 {layer=4}
L 4 1700 -230 2100 -230 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 160 0 0 {name=M24
l=0.5u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1780 130 1780 110 {lab=casc}
C {lab_pin.sym} 1780 110 0 1 {name=l301 sig_type=std_logic lab=casc}
N 1780 190 1780 210 {lab=vss}
C {lab_pin.sym} 1780 210 0 1 {name=l303 sig_type=std_logic lab=vss}
N 1740 160 1720 160 {lab=ibias}
C {lab_pin.sym} 1720 160 0 0 {name=l305 sig_type=std_logic lab=ibias}
N 1780 160 1860 160 {lab=vss}
C {lab_pin.sym} 1860 160 0 1 {name=l307 sig_type=std_logic lab=vss}
T {half unit, one 4u
finger, 50 uA} 1720 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -120 0 0 {name=M25
l=0.5u
w=4u
ng=1
m=1
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1780 -150 1780 -170 {lab=pvar}
C {lab_pin.sym} 1780 -170 0 1 {name=l311 sig_type=std_logic lab=pvar}
N 1780 -90 1780 -70 {lab=casc}
C {lab_pin.sym} 1780 -70 0 1 {name=l313 sig_type=std_logic lab=casc}
N 1740 -120 1720 -120 {lab=vg_lo}
C {lab_pin.sym} 1720 -120 0 0 {name=l315 sig_type=std_logic lab=vg_lo}
N 1780 -120 1860 -120 {lab=vss}
C {lab_pin.sym} 1860 -120 0 1 {name=l317 sig_type=std_logic lab=vss}
T {cascode on vg_lo, holds M24
near the reference Vds} 1720 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -120 0 0 {name=M26
l=1u
w=128u
ng=32
m=1
as=25.52p
ad=24.32p
ps=148.8u
pd=140.2u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2080 -150 2080 -170 {lab=vdd}
C {lab_pin.sym} 2080 -170 0 1 {name=l321 sig_type=std_logic lab=vdd}
N 2080 -90 2080 -70 {lab=pvar}
C {lab_pin.sym} 2080 -70 0 1 {name=l323 sig_type=std_logic lab=pvar}
N 2040 -120 2020 -120 {lab=pvar}
C {lab_pin.sym} 2020 -120 0 0 {name=l325 sig_type=std_logic lab=pvar}
N 2080 -120 2160 -120 {lab=vdd}
C {lab_pin.sym} 2160 -120 0 1 {name=l327 sig_type=std_logic lab=vdd}
T {PMOS diode, long and wide
for output resistance} 2020 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -120 0 0 {name=M27
l=1u
w=128u
ng=32
m=1
as=25.52p
ad=24.32p
ps=148.8u
pd=140.2u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2380 -150 2380 -170 {lab=vdd}
C {lab_pin.sym} 2380 -170 0 1 {name=l331 sig_type=std_logic lab=vdd}
N 2380 -90 2380 -70 {lab=vvar}
C {lab_pin.sym} 2380 -70 0 1 {name=l333 sig_type=std_logic lab=vvar}
N 2340 -120 2320 -120 {lab=pvar}
C {lab_pin.sym} 2320 -120 0 0 {name=l335 sig_type=std_logic lab=pvar}
N 2380 -120 2460 -120 {lab=vdd}
C {lab_pin.sym} 2460 -120 0 1 {name=l337 sig_type=std_logic lab=vdd}
T {source, same as M26,
saturated down to 0.18 V} 2320 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2380 120 0 0 {name=R3
w=1e-6
l=70.92e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2380 90 2380 70 {lab=vvar}
C {lab_pin.sym} 2380 70 0 1 {name=l341 sig_type=std_logic lab=vvar}
N 2380 150 2380 170 {lab=vss}
C {lab_pin.sym} 2380 170 0 1 {name=l343 sig_type=std_logic lab=vss}
T {18.4k, 0.9 V at 49 uA} 2340 190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2620 120 0 0 {name=C7
model=cap_cmim
w=36.46e-6
l=36.46e-6
m=1
spiceprefix=X}
N 2620 90 2620 70 {lab=vvar}
C {lab_pin.sym} 2620 70 0 1 {name=l347 sig_type=std_logic lab=vvar}
N 2620 150 2620 170 {lab=vss}
C {lab_pin.sym} 2620 170 0 1 {name=l349 sig_type=std_logic lab=vss}
T {varactor-bias
decoupling, 2 pF} 2580 190 0 0 0.25 0.25 {}
