v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch  reference, gated bias lines and gate biases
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
C {opin.sym} -500 -600 0 0 {name=p11 lab=vbank sim_pinnumber=11}
C {opin.sym} -500 -570 0 0 {name=p12 lab=vamp_lo sim_pinnumber=12}
C {opin.sym} -500 -540 0 0 {name=p13 lab=vamp_hi sim_pinnumber=13}
C {iopin.sym} -500 -510 0 0 {name=p14 lab=vdd sim_pinnumber=14}
C {iopin.sym} -500 -480 0 0 {name=p15 lab=vss sim_pinnumber=15}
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
C {lab_pin.sym} 80 -770 0 1 {name=l1 sig_type=std_logic lab=ibias}
N 80 -690 80 -670 {lab=vss}
C {lab_pin.sym} 80 -670 0 1 {name=l2 sig_type=std_logic lab=vss}
N 40 -720 20 -720 {lab=ibias}
C {lab_pin.sym} 20 -720 0 0 {name=l3 sig_type=std_logic lab=ibias}
N 80 -720 160 -720 {lab=vss}
C {lab_pin.sym} 160 -720 0 1 {name=l4 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 380 -790 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 380 -710 380 -690 {lab=en_lo_b}
C {lab_pin.sym} 380 -690 0 1 {name=l6 sig_type=std_logic lab=en_lo_b}
N 340 -740 320 -740 {lab=en_lo}
C {lab_pin.sym} 320 -740 0 0 {name=l7 sig_type=std_logic lab=en_lo}
N 380 -740 460 -740 {lab=vdd}
C {lab_pin.sym} 460 -740 0 1 {name=l8 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 380 -590 0 1 {name=l9 sig_type=std_logic lab=en_lo_b}
N 380 -510 380 -490 {lab=vss}
C {lab_pin.sym} 380 -490 0 1 {name=l10 sig_type=std_logic lab=vss}
N 340 -540 320 -540 {lab=en_lo}
C {lab_pin.sym} 320 -540 0 0 {name=l11 sig_type=std_logic lab=en_lo}
N 380 -540 460 -540 {lab=vss}
C {lab_pin.sym} 460 -540 0 1 {name=l12 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 640 -790 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 640 -710 640 -690 {lab=en_hi_b}
C {lab_pin.sym} 640 -690 0 1 {name=l14 sig_type=std_logic lab=en_hi_b}
N 600 -740 580 -740 {lab=en_hi}
C {lab_pin.sym} 580 -740 0 0 {name=l15 sig_type=std_logic lab=en_hi}
N 640 -740 720 -740 {lab=vdd}
C {lab_pin.sym} 720 -740 0 1 {name=l16 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 640 -590 0 1 {name=l17 sig_type=std_logic lab=en_hi_b}
N 640 -510 640 -490 {lab=vss}
C {lab_pin.sym} 640 -490 0 1 {name=l18 sig_type=std_logic lab=vss}
N 600 -540 580 -540 {lab=en_hi}
C {lab_pin.sym} 580 -540 0 0 {name=l19 sig_type=std_logic lab=en_hi}
N 640 -540 720 -540 {lab=vss}
C {lab_pin.sym} 720 -540 0 1 {name=l20 sig_type=std_logic lab=vss}
T {inverter, small, drives
switch gates only} 580 -470 0 0 0.25 0.25 {}
T {Gated lines} 900 -1160 0 0 0.4 0.4 {layer=4}
L 4 900 -1130 1300 -1130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -1000 0 0 {name=M6
l=0.5u
w=12u
ng=3
m=1
as=2.88p
ad=2.88p
ps=17.44u
pd=17.44u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 980 -1030 980 -1050 {lab=vdd}
C {lab_pin.sym} 980 -1050 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 980 -970 980 -950 {lab=mid_ntail_lo}
C {lab_pin.sym} 980 -950 0 1 {name=l22 sig_type=std_logic lab=mid_ntail_lo}
N 940 -1000 920 -1000 {lab=pref_lo}
C {lab_pin.sym} 920 -1000 0 0 {name=l23 sig_type=std_logic lab=pref_lo}
N 980 -1000 1060 -1000 {lab=vdd}
C {lab_pin.sym} 1060 -1000 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {tail floor, three 4u units,
75 uA, aac adds the rest} 920 -930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -720 0 0 {name=M7
l=0.13u
w=12u
ng=3
m=1
as=2.88p
ad=2.88p
ps=17.44u
pd=17.44u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 980 -750 980 -770 {lab=mid_ntail_lo}
C {lab_pin.sym} 980 -770 0 1 {name=l25 sig_type=std_logic lab=mid_ntail_lo}
N 980 -690 980 -670 {lab=ntail_lo}
C {lab_pin.sym} 980 -670 0 1 {name=l26 sig_type=std_logic lab=ntail_lo}
N 940 -720 920 -720 {lab=en_lo_b}
C {lab_pin.sym} 920 -720 0 0 {name=l27 sig_type=std_logic lab=en_lo_b}
N 980 -720 1060 -720 {lab=vdd}
C {lab_pin.sym} 1060 -720 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {switch, 3 x 4u,
one finger per 50 uA} 920 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -720 0 0 {name=M28
l=0.13u
w=12u
ng=3
m=1
as=2.88p
ad=2.88p
ps=17.44u
pd=17.44u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1280 -750 1280 -770 {lab=mid_ntail_lo}
C {lab_pin.sym} 1280 -770 0 1 {name=l29 sig_type=std_logic lab=mid_ntail_lo}
N 1280 -690 1280 -670 {lab=ntail_lo}
C {lab_pin.sym} 1280 -670 0 1 {name=l30 sig_type=std_logic lab=ntail_lo}
N 1240 -720 1220 -720 {lab=en_lo}
C {lab_pin.sym} 1220 -720 0 0 {name=l31 sig_type=std_logic lab=en_lo}
N 1280 -720 1360 -720 {lab=vss}
C {lab_pin.sym} 1360 -720 0 1 {name=l32 sig_type=std_logic lab=vss}
T {switch, NMOS half,
same size} 1220 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -440 0 0 {name=M29
l=0.5u
w=39.6u
ng=9
m=1
as=8.184p
ad=8.184p
ps=47.72u
pd=47.72u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 980 -470 980 -490 {lab=ntail_lo}
C {lab_pin.sym} 980 -490 0 1 {name=l33 sig_type=std_logic lab=ntail_lo}
N 980 -410 980 -390 {lab=vss}
C {lab_pin.sym} 980 -390 0 1 {name=l34 sig_type=std_logic lab=vss}
N 940 -440 920 -440 {lab=ntail_lo}
C {lab_pin.sym} 920 -440 0 0 {name=l35 sig_type=std_logic lab=ntail_lo}
N 980 -440 1060 -440 {lab=vss}
C {lab_pin.sym} 1060 -440 0 1 {name=l36 sig_type=std_logic lab=vss}
T {line diode, 9 x 4.4u, three
times the current of the
first line, so the line
settles in about 1 ns with
no decoupling capacitor} 920 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -440 0 0 {name=M8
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
N 1280 -470 1280 -490 {lab=ntail_lo}
C {lab_pin.sym} 1280 -490 0 1 {name=l37 sig_type=std_logic lab=ntail_lo}
N 1280 -410 1280 -390 {lab=vss}
C {lab_pin.sym} 1280 -390 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1240 -440 1220 -440 {lab=en_lo_b}
C {lab_pin.sym} 1220 -440 0 0 {name=l39 sig_type=std_logic lab=en_lo_b}
N 1280 -440 1360 -440 {lab=vss}
C {lab_pin.sym} 1360 -440 0 1 {name=l40 sig_type=std_logic lab=vss}
T {pull-down, grounds
the line when off} 1220 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1000 0 0 {name=M9
l=0.5u
w=48u
ng=12
m=1
as=10.32p
ad=9.12p
ps=61.16u
pd=52.56u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 -1030 1620 -1050 {lab=vdd}
C {lab_pin.sym} 1620 -1050 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 1620 -970 1620 -950 {lab=mid_nbuf_lo}
C {lab_pin.sym} 1620 -950 0 1 {name=l44 sig_type=std_logic lab=mid_nbuf_lo}
N 1580 -1000 1560 -1000 {lab=pref_lo}
C {lab_pin.sym} 1560 -1000 0 0 {name=l45 sig_type=std_logic lab=pref_lo}
N 1620 -1000 1700 -1000 {lab=vdd}
C {lab_pin.sym} 1700 -1000 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {line source, 12 x 4u,
300 uA} 1560 -930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -720 0 0 {name=M10
l=0.13u
w=24u
ng=6
m=1
as=5.76p
ad=4.56p
ps=34.88u
pd=26.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 -750 1620 -770 {lab=mid_nbuf_lo}
C {lab_pin.sym} 1620 -770 0 1 {name=l47 sig_type=std_logic lab=mid_nbuf_lo}
N 1620 -690 1620 -670 {lab=nbuf_lo}
C {lab_pin.sym} 1620 -670 0 1 {name=l48 sig_type=std_logic lab=nbuf_lo}
N 1580 -720 1560 -720 {lab=en_lo_b}
C {lab_pin.sym} 1560 -720 0 0 {name=l49 sig_type=std_logic lab=en_lo_b}
N 1620 -720 1700 -720 {lab=vdd}
C {lab_pin.sym} 1700 -720 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {switch, 6 x 4u,
one finger per 50 uA} 1560 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -720 0 0 {name=M30
l=0.13u
w=24u
ng=6
m=1
as=5.76p
ad=4.56p
ps=34.88u
pd=26.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1920 -750 1920 -770 {lab=mid_nbuf_lo}
C {lab_pin.sym} 1920 -770 0 1 {name=l51 sig_type=std_logic lab=mid_nbuf_lo}
N 1920 -690 1920 -670 {lab=nbuf_lo}
C {lab_pin.sym} 1920 -670 0 1 {name=l52 sig_type=std_logic lab=nbuf_lo}
N 1880 -720 1860 -720 {lab=en_lo}
C {lab_pin.sym} 1860 -720 0 0 {name=l53 sig_type=std_logic lab=en_lo}
N 1920 -720 2000 -720 {lab=vss}
C {lab_pin.sym} 2000 -720 0 1 {name=l54 sig_type=std_logic lab=vss}
T {switch, NMOS half,
same size} 1860 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -440 0 0 {name=M31
l=0.5u
w=24.9u
ng=6
m=1
as=5.976p
ad=4.731p
ps=36.08u
pd=27.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 -470 1620 -490 {lab=nbuf_lo}
C {lab_pin.sym} 1620 -490 0 1 {name=l55 sig_type=std_logic lab=nbuf_lo}
N 1620 -410 1620 -390 {lab=vss}
C {lab_pin.sym} 1620 -390 0 1 {name=l56 sig_type=std_logic lab=vss}
N 1580 -440 1560 -440 {lab=nbuf_lo}
C {lab_pin.sym} 1560 -440 0 0 {name=l57 sig_type=std_logic lab=nbuf_lo}
N 1620 -440 1700 -440 {lab=vss}
C {lab_pin.sym} 1700 -440 0 1 {name=l58 sig_type=std_logic lab=vss}
T {line diode, 6 x 4.15u, 300 uA,
wider fingers trim out the
mirror chain's Vds errors
(full-circuit run at tt,
schematic)} 1560 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -440 0 0 {name=M11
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
N 1920 -470 1920 -490 {lab=nbuf_lo}
C {lab_pin.sym} 1920 -490 0 1 {name=l59 sig_type=std_logic lab=nbuf_lo}
N 1920 -410 1920 -390 {lab=vss}
C {lab_pin.sym} 1920 -390 0 1 {name=l60 sig_type=std_logic lab=vss}
N 1880 -440 1860 -440 {lab=en_lo_b}
C {lab_pin.sym} 1860 -440 0 0 {name=l61 sig_type=std_logic lab=en_lo_b}
N 1920 -440 2000 -440 {lab=vss}
C {lab_pin.sym} 2000 -440 0 1 {name=l62 sig_type=std_logic lab=vss}
T {pull-down, grounds
the line when off} 1860 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -1000 0 0 {name=M12
l=0.5u
w=12u
ng=3
m=1
as=2.88p
ad=2.88p
ps=17.44u
pd=17.44u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2260 -1030 2260 -1050 {lab=vdd}
C {lab_pin.sym} 2260 -1050 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 2260 -970 2260 -950 {lab=mid_ntail_hi}
C {lab_pin.sym} 2260 -950 0 1 {name=l64 sig_type=std_logic lab=mid_ntail_hi}
N 2220 -1000 2200 -1000 {lab=pref_hi}
C {lab_pin.sym} 2200 -1000 0 0 {name=l65 sig_type=std_logic lab=pref_hi}
N 2260 -1000 2340 -1000 {lab=vdd}
C {lab_pin.sym} 2340 -1000 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {tail floor, three 4u units,
75 uA, aac adds the rest} 2200 -930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -720 0 0 {name=M13
l=0.13u
w=12u
ng=3
m=1
as=2.88p
ad=2.88p
ps=17.44u
pd=17.44u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2260 -750 2260 -770 {lab=mid_ntail_hi}
C {lab_pin.sym} 2260 -770 0 1 {name=l67 sig_type=std_logic lab=mid_ntail_hi}
N 2260 -690 2260 -670 {lab=ntail_hi}
C {lab_pin.sym} 2260 -670 0 1 {name=l68 sig_type=std_logic lab=ntail_hi}
N 2220 -720 2200 -720 {lab=en_hi_b}
C {lab_pin.sym} 2200 -720 0 0 {name=l69 sig_type=std_logic lab=en_hi_b}
N 2260 -720 2340 -720 {lab=vdd}
C {lab_pin.sym} 2340 -720 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {switch, 3 x 4u,
one finger per 50 uA} 2200 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -720 0 0 {name=M32
l=0.13u
w=12u
ng=3
m=1
as=2.88p
ad=2.88p
ps=17.44u
pd=17.44u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2560 -750 2560 -770 {lab=mid_ntail_hi}
C {lab_pin.sym} 2560 -770 0 1 {name=l71 sig_type=std_logic lab=mid_ntail_hi}
N 2560 -690 2560 -670 {lab=ntail_hi}
C {lab_pin.sym} 2560 -670 0 1 {name=l72 sig_type=std_logic lab=ntail_hi}
N 2520 -720 2500 -720 {lab=en_hi}
C {lab_pin.sym} 2500 -720 0 0 {name=l73 sig_type=std_logic lab=en_hi}
N 2560 -720 2640 -720 {lab=vss}
C {lab_pin.sym} 2640 -720 0 1 {name=l74 sig_type=std_logic lab=vss}
T {switch, NMOS half,
same size} 2500 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -440 0 0 {name=M33
l=0.5u
w=39.6u
ng=9
m=1
as=8.184p
ad=8.184p
ps=47.72u
pd=47.72u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2260 -470 2260 -490 {lab=ntail_hi}
C {lab_pin.sym} 2260 -490 0 1 {name=l75 sig_type=std_logic lab=ntail_hi}
N 2260 -410 2260 -390 {lab=vss}
C {lab_pin.sym} 2260 -390 0 1 {name=l76 sig_type=std_logic lab=vss}
N 2220 -440 2200 -440 {lab=ntail_hi}
C {lab_pin.sym} 2200 -440 0 0 {name=l77 sig_type=std_logic lab=ntail_hi}
N 2260 -440 2340 -440 {lab=vss}
C {lab_pin.sym} 2340 -440 0 1 {name=l78 sig_type=std_logic lab=vss}
T {line diode, 9 x 4.4u, three
times the current of the
first line, so the line
settles in about 1 ns with
no decoupling capacitor} 2200 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -440 0 0 {name=M14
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
N 2560 -470 2560 -490 {lab=ntail_hi}
C {lab_pin.sym} 2560 -490 0 1 {name=l79 sig_type=std_logic lab=ntail_hi}
N 2560 -410 2560 -390 {lab=vss}
C {lab_pin.sym} 2560 -390 0 1 {name=l80 sig_type=std_logic lab=vss}
N 2520 -440 2500 -440 {lab=en_hi_b}
C {lab_pin.sym} 2500 -440 0 0 {name=l81 sig_type=std_logic lab=en_hi_b}
N 2560 -440 2640 -440 {lab=vss}
C {lab_pin.sym} 2640 -440 0 1 {name=l82 sig_type=std_logic lab=vss}
T {pull-down, grounds
the line when off} 2500 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -1000 0 0 {name=M15
l=0.5u
w=48u
ng=12
m=1
as=10.32p
ad=9.12p
ps=61.16u
pd=52.56u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2900 -1030 2900 -1050 {lab=vdd}
C {lab_pin.sym} 2900 -1050 0 1 {name=l85 sig_type=std_logic lab=vdd}
N 2900 -970 2900 -950 {lab=mid_nbuf_hi}
C {lab_pin.sym} 2900 -950 0 1 {name=l86 sig_type=std_logic lab=mid_nbuf_hi}
N 2860 -1000 2840 -1000 {lab=pref_hi}
C {lab_pin.sym} 2840 -1000 0 0 {name=l87 sig_type=std_logic lab=pref_hi}
N 2900 -1000 2980 -1000 {lab=vdd}
C {lab_pin.sym} 2980 -1000 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {line source, 12 x 4u,
300 uA} 2840 -930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -720 0 0 {name=M16
l=0.13u
w=24u
ng=6
m=1
as=5.76p
ad=4.56p
ps=34.88u
pd=26.28u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2900 -750 2900 -770 {lab=mid_nbuf_hi}
C {lab_pin.sym} 2900 -770 0 1 {name=l89 sig_type=std_logic lab=mid_nbuf_hi}
N 2900 -690 2900 -670 {lab=nbuf_hi}
C {lab_pin.sym} 2900 -670 0 1 {name=l90 sig_type=std_logic lab=nbuf_hi}
N 2860 -720 2840 -720 {lab=en_hi_b}
C {lab_pin.sym} 2840 -720 0 0 {name=l91 sig_type=std_logic lab=en_hi_b}
N 2900 -720 2980 -720 {lab=vdd}
C {lab_pin.sym} 2980 -720 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {switch, 6 x 4u,
one finger per 50 uA} 2840 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -720 0 0 {name=M34
l=0.13u
w=24u
ng=6
m=1
as=5.76p
ad=4.56p
ps=34.88u
pd=26.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3200 -750 3200 -770 {lab=mid_nbuf_hi}
C {lab_pin.sym} 3200 -770 0 1 {name=l93 sig_type=std_logic lab=mid_nbuf_hi}
N 3200 -690 3200 -670 {lab=nbuf_hi}
C {lab_pin.sym} 3200 -670 0 1 {name=l94 sig_type=std_logic lab=nbuf_hi}
N 3160 -720 3140 -720 {lab=en_hi}
C {lab_pin.sym} 3140 -720 0 0 {name=l95 sig_type=std_logic lab=en_hi}
N 3200 -720 3280 -720 {lab=vss}
C {lab_pin.sym} 3280 -720 0 1 {name=l96 sig_type=std_logic lab=vss}
T {switch, NMOS half,
same size} 3140 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -440 0 0 {name=M35
l=0.5u
w=24.9u
ng=6
m=1
as=5.976p
ad=4.731p
ps=36.08u
pd=27.18u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2900 -470 2900 -490 {lab=nbuf_hi}
C {lab_pin.sym} 2900 -490 0 1 {name=l97 sig_type=std_logic lab=nbuf_hi}
N 2900 -410 2900 -390 {lab=vss}
C {lab_pin.sym} 2900 -390 0 1 {name=l98 sig_type=std_logic lab=vss}
N 2860 -440 2840 -440 {lab=nbuf_hi}
C {lab_pin.sym} 2840 -440 0 0 {name=l99 sig_type=std_logic lab=nbuf_hi}
N 2900 -440 2980 -440 {lab=vss}
C {lab_pin.sym} 2980 -440 0 1 {name=l100 sig_type=std_logic lab=vss}
T {line diode, 6 x 4.15u, 300 uA,
wider fingers trim out the
mirror chain's Vds errors
(full-circuit run at tt,
schematic)} 2840 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -440 0 0 {name=M17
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
N 3200 -470 3200 -490 {lab=nbuf_hi}
C {lab_pin.sym} 3200 -490 0 1 {name=l101 sig_type=std_logic lab=nbuf_hi}
N 3200 -410 3200 -390 {lab=vss}
C {lab_pin.sym} 3200 -390 0 1 {name=l102 sig_type=std_logic lab=vss}
N 3160 -440 3140 -440 {lab=en_hi_b}
C {lab_pin.sym} 3140 -440 0 0 {name=l103 sig_type=std_logic lab=en_hi_b}
N 3200 -440 3280 -440 {lab=vss}
C {lab_pin.sym} 3280 -440 0 1 {name=l104 sig_type=std_logic lab=vss}
T {pull-down, grounds
the line when off} 3140 -370 0 0 0.25 0.25 {}
T {Band references} 3500 -1160 0 0 0.4 0.4 {layer=4}
L 4 3500 -1130 3900 -1130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -1000 0 0 {name=M37
l=0.5u
w=8u
ng=2
m=1
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3580 -1030 3580 -1050 {lab=vdd}
C {lab_pin.sym} 3580 -1050 0 1 {name=l105 sig_type=std_logic lab=vdd}
N 3580 -970 3580 -950 {lab=pref_lo}
C {lab_pin.sym} 3580 -950 0 1 {name=l106 sig_type=std_logic lab=pref_lo}
N 3540 -1000 3520 -1000 {lab=pref_lo}
C {lab_pin.sym} 3520 -1000 0 0 {name=l107 sig_type=std_logic lab=pref_lo}
N 3580 -1000 3660 -1000 {lab=vdd}
C {lab_pin.sym} 3660 -1000 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {band reference,
2 x 4u, 50 uA} 3520 -930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -720 0 0 {name=M36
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
N 3580 -750 3580 -770 {lab=pref_lo}
C {lab_pin.sym} 3580 -770 0 1 {name=l109 sig_type=std_logic lab=pref_lo}
N 3580 -690 3580 -670 {lab=vss}
C {lab_pin.sym} 3580 -670 0 1 {name=l110 sig_type=std_logic lab=vss}
N 3540 -720 3520 -720 {lab=ibias}
C {lab_pin.sym} 3520 -720 0 0 {name=l111 sig_type=std_logic lab=ibias}
N 3580 -720 3660 -720 {lab=vss}
C {lab_pin.sym} 3660 -720 0 1 {name=l112 sig_type=std_logic lab=vss}
T {half unit, one 4u
finger, 50 uA} 3520 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 -1000 0 0 {name=M39
l=0.5u
w=8u
ng=2
m=1
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3880 -1030 3880 -1050 {lab=vdd}
C {lab_pin.sym} 3880 -1050 0 1 {name=l113 sig_type=std_logic lab=vdd}
N 3880 -970 3880 -950 {lab=pref_hi}
C {lab_pin.sym} 3880 -950 0 1 {name=l114 sig_type=std_logic lab=pref_hi}
N 3840 -1000 3820 -1000 {lab=pref_hi}
C {lab_pin.sym} 3820 -1000 0 0 {name=l115 sig_type=std_logic lab=pref_hi}
N 3880 -1000 3960 -1000 {lab=vdd}
C {lab_pin.sym} 3960 -1000 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {band reference,
2 x 4u, 50 uA} 3820 -930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 -720 0 0 {name=M38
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
N 3880 -750 3880 -770 {lab=pref_hi}
C {lab_pin.sym} 3880 -770 0 1 {name=l117 sig_type=std_logic lab=pref_hi}
N 3880 -690 3880 -670 {lab=vss}
C {lab_pin.sym} 3880 -670 0 1 {name=l118 sig_type=std_logic lab=vss}
N 3840 -720 3820 -720 {lab=ibias}
C {lab_pin.sym} 3820 -720 0 0 {name=l119 sig_type=std_logic lab=ibias}
N 3880 -720 3960 -720 {lab=vss}
C {lab_pin.sym} 3960 -720 0 1 {name=l120 sig_type=std_logic lab=vss}
T {half unit, one 4u
finger, 50 uA} 3820 -650 0 0 0.25 0.25 {}
T {Each band has its own PMOS reference, so switching
one band's lines cannot move the other band's. The
switches sit at the mirror drains, because a switch at
the source lets the mirror source sag while off and
kicks the reference gate when it closes.} 3500 -560 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 80 -90 0 1 {name=l121 sig_type=std_logic lab=pgate}
N 80 -10 80 10 {lab=vss}
C {lab_pin.sym} 80 10 0 1 {name=l122 sig_type=std_logic lab=vss}
N 40 -40 20 -40 {lab=ibias}
C {lab_pin.sym} 20 -40 0 0 {name=l123 sig_type=std_logic lab=ibias}
N 80 -40 160 -40 {lab=vss}
C {lab_pin.sym} 160 -40 0 1 {name=l124 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 380 -170 0 1 {name=l125 sig_type=std_logic lab=vdd}
N 380 -90 380 -70 {lab=pgate}
C {lab_pin.sym} 380 -70 0 1 {name=l126 sig_type=std_logic lab=pgate}
N 340 -120 320 -120 {lab=pgate}
C {lab_pin.sym} 320 -120 0 0 {name=l127 sig_type=std_logic lab=pgate}
N 380 -120 460 -120 {lab=vdd}
C {lab_pin.sym} 460 -120 0 1 {name=l128 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 680 -170 0 1 {name=l129 sig_type=std_logic lab=vdd}
N 680 -90 680 -70 {lab=vgi_lo}
C {lab_pin.sym} 680 -70 0 1 {name=l130 sig_type=std_logic lab=vgi_lo}
N 640 -120 620 -120 {lab=pgate}
C {lab_pin.sym} 620 -120 0 0 {name=l131 sig_type=std_logic lab=pgate}
N 680 -120 760 -120 {lab=vdd}
C {lab_pin.sym} 760 -120 0 1 {name=l132 sig_type=std_logic lab=vdd}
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
N 680 90 680 70 {lab=vgi_lo}
C {lab_pin.sym} 680 70 0 1 {name=l133 sig_type=std_logic lab=vgi_lo}
N 680 150 680 170 {lab=rep_lo}
C {lab_pin.sym} 680 170 0 1 {name=l134 sig_type=std_logic lab=rep_lo}
N 640 120 620 120 {lab=vgi_lo}
C {lab_pin.sym} 620 120 0 0 {name=l135 sig_type=std_logic lab=vgi_lo}
N 680 120 760 120 {lab=vss}
C {lab_pin.sym} 760 120 0 1 {name=l136 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 680 310 0 1 {name=l137 sig_type=std_logic lab=rep_lo}
N 680 390 680 410 {lab=vss}
C {lab_pin.sym} 680 410 0 1 {name=l138 sig_type=std_logic lab=vss}
T {tail headroom, 0.25 V} 640 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 120 0 0 {name=C5
model=cap_cmim
w=44.67e-6
l=44.67e-6
m=1
spiceprefix=X}
N 900 90 900 70 {lab=vgi_lo}
C {lab_pin.sym} 900 70 0 1 {name=l139 sig_type=std_logic lab=vgi_lo}
N 900 150 900 170 {lab=vss}
C {lab_pin.sym} 900 170 0 1 {name=l140 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 1180 -170 0 1 {name=l141 sig_type=std_logic lab=vdd}
N 1180 -90 1180 -70 {lab=vgi_hi}
C {lab_pin.sym} 1180 -70 0 1 {name=l142 sig_type=std_logic lab=vgi_hi}
N 1140 -120 1120 -120 {lab=pgate}
C {lab_pin.sym} 1120 -120 0 0 {name=l143 sig_type=std_logic lab=pgate}
N 1180 -120 1260 -120 {lab=vdd}
C {lab_pin.sym} 1260 -120 0 1 {name=l144 sig_type=std_logic lab=vdd}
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
N 1180 90 1180 70 {lab=vgi_hi}
C {lab_pin.sym} 1180 70 0 1 {name=l145 sig_type=std_logic lab=vgi_hi}
N 1180 150 1180 170 {lab=rep_hi}
C {lab_pin.sym} 1180 170 0 1 {name=l146 sig_type=std_logic lab=rep_hi}
N 1140 120 1120 120 {lab=vgi_hi}
C {lab_pin.sym} 1120 120 0 0 {name=l147 sig_type=std_logic lab=vgi_hi}
N 1180 120 1260 120 {lab=vss}
C {lab_pin.sym} 1260 120 0 1 {name=l148 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 1180 310 0 1 {name=l149 sig_type=std_logic lab=rep_hi}
N 1180 390 1180 410 {lab=vss}
C {lab_pin.sym} 1180 410 0 1 {name=l150 sig_type=std_logic lab=vss}
T {tail headroom, 0.25 V} 1140 430 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 120 0 0 {name=C6
model=cap_cmim
w=44.67e-6
l=44.67e-6
m=1
spiceprefix=X}
N 1400 90 1400 70 {lab=vgi_hi}
C {lab_pin.sym} 1400 70 0 1 {name=l151 sig_type=std_logic lab=vgi_hi}
N 1400 150 1400 170 {lab=vss}
C {lab_pin.sym} 1400 170 0 1 {name=l152 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 1780 110 0 1 {name=l153 sig_type=std_logic lab=casc}
N 1780 190 1780 210 {lab=vss}
C {lab_pin.sym} 1780 210 0 1 {name=l154 sig_type=std_logic lab=vss}
N 1740 160 1720 160 {lab=ibias}
C {lab_pin.sym} 1720 160 0 0 {name=l155 sig_type=std_logic lab=ibias}
N 1780 160 1860 160 {lab=vss}
C {lab_pin.sym} 1860 160 0 1 {name=l156 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 1780 -170 0 1 {name=l157 sig_type=std_logic lab=pvar}
N 1780 -90 1780 -70 {lab=casc}
C {lab_pin.sym} 1780 -70 0 1 {name=l158 sig_type=std_logic lab=casc}
N 1740 -120 1720 -120 {lab=vgi_lo}
C {lab_pin.sym} 1720 -120 0 0 {name=l159 sig_type=std_logic lab=vgi_lo}
N 1780 -120 1860 -120 {lab=vss}
C {lab_pin.sym} 1860 -120 0 1 {name=l160 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 2080 -170 0 1 {name=l161 sig_type=std_logic lab=vdd}
N 2080 -90 2080 -70 {lab=pvar}
C {lab_pin.sym} 2080 -70 0 1 {name=l162 sig_type=std_logic lab=pvar}
N 2040 -120 2020 -120 {lab=pvar}
C {lab_pin.sym} 2020 -120 0 0 {name=l163 sig_type=std_logic lab=pvar}
N 2080 -120 2160 -120 {lab=vdd}
C {lab_pin.sym} 2160 -120 0 1 {name=l164 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 2380 -170 0 1 {name=l165 sig_type=std_logic lab=vdd}
N 2380 -90 2380 -70 {lab=vvar}
C {lab_pin.sym} 2380 -70 0 1 {name=l166 sig_type=std_logic lab=vvar}
N 2340 -120 2320 -120 {lab=pvar}
C {lab_pin.sym} 2320 -120 0 0 {name=l167 sig_type=std_logic lab=pvar}
N 2380 -120 2460 -120 {lab=vdd}
C {lab_pin.sym} 2460 -120 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {source, same as M26,
saturated down to 0.18 V} 2320 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2620 120 0 0 {name=C7
model=cap_cmim
w=36.46e-6
l=36.46e-6
m=1
spiceprefix=X}
N 2620 90 2620 70 {lab=vvar}
C {lab_pin.sym} 2620 70 0 1 {name=l169 sig_type=std_logic lab=vvar}
N 2620 150 2620 170 {lab=vss}
C {lab_pin.sym} 2620 170 0 1 {name=l170 sig_type=std_logic lab=vss}
T {varactor-bias
decoupling, 2 pF} 2580 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2380 120 0 0 {name=R3
w=1e-06
l=2.86e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2380 90 2380 70 {lab=vvar}
C {lab_pin.sym} 2380 70 0 1 {name=l171 sig_type=std_logic lab=vvar}
N 2380 150 2380 170 {lab=vbank}
C {lab_pin.sym} 2380 170 0 1 {name=l172 sig_type=std_logic lab=vbank}
T {upper tap, 7.4k, 0.36 V at 49 uA,
keeps the varactors in
accumulation at tune 0
at ff_cold} 2340 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2380 320 0 0 {name=R4
w=1e-06
l=5.516e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2380 290 2380 270 {lab=vbank}
C {lab_pin.sym} 2380 270 0 1 {name=l173 sig_type=std_logic lab=vbank}
N 2380 350 2380 370 {lab=vss}
C {lab_pin.sym} 2380 370 0 1 {name=l174 sig_type=std_logic lab=vss}
T {lower tap, 14.3k, vbank near 0.7 V,
rests the off bank switches} 2340 390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2620 320 0 0 {name=C8
model=cap_cmim
w=2.577e-05
l=2.577e-05
m=1
spiceprefix=X}
N 2620 290 2620 270 {lab=vbank}
C {lab_pin.sym} 2620 270 0 1 {name=l175 sig_type=std_logic lab=vbank}
N 2620 350 2620 370 {lab=vss}
C {lab_pin.sym} 2620 370 0 1 {name=l176 sig_type=std_logic lab=vss}
T {vbank decoupling, 1 pF,
holds the rail while a bit
inverter switches} 2580 390 0 0 0.25 0.25 {}
T {Amplitude references} 3500 -260 0 0 0.4 0.4 {layer=4}
L 4 3500 -230 3900 -230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -120 0 0 {name=M40
l=0.5u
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
N 3580 -150 3580 -170 {lab=vdd}
C {lab_pin.sym} 3580 -170 0 1 {name=l177 sig_type=std_logic lab=vdd}
N 3580 -90 3580 -70 {lab=vamp_lo}
C {lab_pin.sym} 3580 -70 0 1 {name=l178 sig_type=std_logic lab=vamp_lo}
N 3540 -120 3520 -120 {lab=pref_lo}
C {lab_pin.sym} 3520 -120 0 0 {name=l179 sig_type=std_logic lab=pref_lo}
N 3580 -120 3660 -120 {lab=vdd}
C {lab_pin.sym} 3660 -120 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {amplitude reference, one 4u
unit at half the band
reference, 25 uA} 3520 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 -120 0 0 {name=M43
l=0.5u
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
N 4480 -150 4480 -170 {lab=vdd}
C {lab_pin.sym} 4480 -170 0 1 {name=l189 sig_type=std_logic lab=vdd}
N 4480 -90 4480 -70 {lab=vamp_hi}
C {lab_pin.sym} 4480 -70 0 1 {name=l190 sig_type=std_logic lab=vamp_hi}
N 4440 -120 4420 -120 {lab=pref_hi}
C {lab_pin.sym} 4420 -120 0 0 {name=l191 sig_type=std_logic lab=pref_hi}
N 4480 -120 4560 -120 {lab=vdd}
C {lab_pin.sym} 4560 -120 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {amplitude reference, one 4u
unit at half the band
reference, 25 uA} 4420 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1960 120 0 0 {name=R5
w=2e-06
l=1.2e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1960 90 1960 70 {lab=vgi_lo}
C {lab_pin.sym} 1960 70 0 1 {name=l201 sig_type=std_logic lab=vgi_lo}
N 1960 150 1960 170 {lab=vg_lo}
C {lab_pin.sym} 1960 170 0 1 {name=l202 sig_type=std_logic lab=vg_lo}
T {centre-tap damping, about 150 ohm.
Damps the gate windings common-mode
resonance, which the pairs can sustain
near 22 GHz at ff_cold. Carries no DC.} 1920 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2160 120 0 0 {name=R6
w=2e-06
l=1.2e-06
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2160 90 2160 70 {lab=vgi_hi}
C {lab_pin.sym} 2160 70 0 1 {name=l203 sig_type=std_logic lab=vgi_hi}
N 2160 150 2160 170 {lab=vg_hi}
C {lab_pin.sym} 2160 170 0 1 {name=l204 sig_type=std_logic lab=vg_hi}
T {centre-tap damping, same as R5} 2120 190 0 0 0.25 0.25 {}
