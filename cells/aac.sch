v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
aac.sch  amplitude control loop, mean-square detector
------------------------------------------------------------} -40 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -500 -900 0 0 {name=p1 lab=d_p sim_pinnumber=1}
C {ipin.sym} -500 -870 0 0 {name=p2 lab=d_n sim_pinnumber=2}
C {iopin.sym} -500 -840 0 0 {name=p3 lab=ntail sim_pinnumber=3}
C {ipin.sym} -500 -810 0 0 {name=p4 lab=vamp sim_pinnumber=4}
C {ipin.sym} -500 -780 0 0 {name=p5 lab=en sim_pinnumber=5}
C {iopin.sym} -500 -750 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -500 -720 0 0 {name=p7 lab=vss sim_pinnumber=7}
T {Threshold} 0 -880 0 0 0.4 0.4 {layer=4}
L 4 0 -850 400 -850 {}
C {sg13g2_pr/rppd.sym} 60 -720 0 0 {name=R1
w=1e-06
l=1.08e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 60 -750 60 -770 {lab=vamp}
C {lab_pin.sym} 60 -770 0 1 {name=l1 sig_type=std_logic lab=vamp}
N 60 -690 60 -670 {lab=vmid}
C {lab_pin.sym} 60 -670 0 1 {name=l2 sig_type=std_logic lab=vmid}
T {upper half of the
threshold} 20 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 -720 0 0 {name=R2
w=1e-06
l=1.08e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 300 -750 300 -770 {lab=vmid}
C {lab_pin.sym} 300 -770 0 1 {name=l3 sig_type=std_logic lab=vmid}
N 300 -690 300 -670 {lab=vminus}
C {lab_pin.sym} 300 -670 0 1 {name=l4 sig_type=std_logic lab=vminus}
T {lower half, same as R1} 260 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -720 0 0 {name=M1
l=0.5u
w=6u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 560 -750 560 -770 {lab=vminus}
C {lab_pin.sym} 560 -770 0 1 {name=l5 sig_type=std_logic lab=vminus}
N 560 -690 560 -670 {lab=vss}
C {lab_pin.sym} 560 -670 0 1 {name=l6 sig_type=std_logic lab=vss}
N 520 -720 500 -720 {lab=vminus}
C {lab_pin.sym} 500 -720 0 0 {name=l7 sig_type=std_logic lab=vminus}
N 560 -720 640 -720 {lab=vss}
C {lab_pin.sym} 640 -720 0 1 {name=l8 sig_type=std_logic lab=vss}
T {diode, sets vminus
with the 25 uA line} 500 -650 0 0 0.25 0.25 {}
T {Detector} 900 -880 0 0 0.4 0.4 {layer=4}
L 4 900 -850 1300 -850 {}
C {sg13g2_pr/cap_cmim.sym} 960 -720 0 0 {name=C1
model=cap_cmim
w=6.3e-06
l=6.3e-06
m=1
spiceprefix=X}
N 960 -750 960 -770 {lab=d_p}
C {lab_pin.sym} 960 -770 0 1 {name=l9 sig_type=std_logic lab=d_p}
N 960 -690 960 -670 {lab=gdp}
C {lab_pin.sym} 960 -670 0 1 {name=l10 sig_type=std_logic lab=gdp}
T {coupling} 920 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -720 0 0 {name=C2
model=cap_cmim
w=6.3e-06
l=6.3e-06
m=1
spiceprefix=X}
N 1200 -750 1200 -770 {lab=d_n}
C {lab_pin.sym} 1200 -770 0 1 {name=l11 sig_type=std_logic lab=d_n}
N 1200 -690 1200 -670 {lab=gdn}
C {lab_pin.sym} 1200 -670 0 1 {name=l12 sig_type=std_logic lab=gdn}
T {coupling, same as C1} 1160 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1440 -720 0 0 {name=C4
model=cap_cmim
w=6.3e-06
l=6.3e-06
m=1
spiceprefix=X}
N 1440 -750 1440 -770 {lab=gdp}
C {lab_pin.sym} 1440 -770 0 1 {name=l13 sig_type=std_logic lab=gdp}
N 1440 -690 1440 -670 {lab=vss}
C {lab_pin.sym} 1440 -670 0 1 {name=l14 sig_type=std_logic lab=vss}
T {divider, halves the
swing at the detector} 1400 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1680 -720 0 0 {name=C5
model=cap_cmim
w=6.3e-06
l=6.3e-06
m=1
spiceprefix=X}
N 1680 -750 1680 -770 {lab=gdn}
C {lab_pin.sym} 1680 -770 0 1 {name=l15 sig_type=std_logic lab=gdn}
N 1680 -690 1680 -670 {lab=vss}
C {lab_pin.sym} 1680 -670 0 1 {name=l16 sig_type=std_logic lab=vss}
T {divider, same as C4} 1640 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1920 -720 0 0 {name=R3
w=5e-07
l=1e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1920 -750 1920 -770 {lab=gdp}
C {lab_pin.sym} 1920 -770 0 1 {name=l17 sig_type=std_logic lab=gdp}
N 1920 -690 1920 -670 {lab=vmid}
C {lab_pin.sym} 1920 -670 0 1 {name=l18 sig_type=std_logic lab=vmid}
T {gate bias, settles the
detector within 1 ns
of the enable edge} 1880 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2160 -720 0 0 {name=R4
w=5e-07
l=1e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2160 -750 2160 -770 {lab=gdn}
C {lab_pin.sym} 2160 -770 0 1 {name=l19 sig_type=std_logic lab=gdn}
N 2160 -690 2160 -670 {lab=vmid}
C {lab_pin.sym} 2160 -670 0 1 {name=l20 sig_type=std_logic lab=vmid}
T {gate bias, same as R3} 2120 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -720 0 0 {name=M2
l=0.5u
w=3u
ng=1
m=1
as=1.02p
ad=1.02p
ps=6.68u
pd=6.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2420 -750 2420 -770 {lab=det}
C {lab_pin.sym} 2420 -770 0 1 {name=l21 sig_type=std_logic lab=det}
N 2420 -690 2420 -670 {lab=vss}
C {lab_pin.sym} 2420 -670 0 1 {name=l22 sig_type=std_logic lab=vss}
N 2380 -720 2360 -720 {lab=gdp}
C {lab_pin.sym} 2360 -720 0 0 {name=l23 sig_type=std_logic lab=gdp}
N 2420 -720 2500 -720 {lab=vss}
C {lab_pin.sym} 2500 -720 0 1 {name=l24 sig_type=std_logic lab=vss}
T {square-law detector} 2360 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -720 0 0 {name=M3
l=0.5u
w=3u
ng=1
m=1
as=1.02p
ad=1.02p
ps=6.68u
pd=6.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2720 -750 2720 -770 {lab=det}
C {lab_pin.sym} 2720 -770 0 1 {name=l25 sig_type=std_logic lab=det}
N 2720 -690 2720 -670 {lab=vss}
C {lab_pin.sym} 2720 -670 0 1 {name=l26 sig_type=std_logic lab=vss}
N 2680 -720 2660 -720 {lab=gdn}
C {lab_pin.sym} 2660 -720 0 0 {name=l27 sig_type=std_logic lab=gdn}
N 2720 -720 2800 -720 {lab=vss}
C {lab_pin.sym} 2800 -720 0 1 {name=l28 sig_type=std_logic lab=vss}
T {detector, same as M2} 2660 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -720 0 0 {name=M4
l=1u
w=24u
ng=4
m=1
as=6.36p
ad=4.56p
ps=38.12u
pd=25.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3020 -750 3020 -770 {lab=vdd}
C {lab_pin.sym} 3020 -770 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 3020 -690 3020 -670 {lab=det}
C {lab_pin.sym} 3020 -670 0 1 {name=l30 sig_type=std_logic lab=det}
N 2980 -720 2960 -720 {lab=det}
C {lab_pin.sym} 2960 -720 0 0 {name=l31 sig_type=std_logic lab=det}
N 3020 -720 3100 -720 {lab=vdd}
C {lab_pin.sym} 3100 -720 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {detector load} 2960 -650 0 0 0.25 0.25 {}
T {Replica} 3400 -880 0 0 0.4 0.4 {layer=4}
L 4 3400 -850 3800 -850 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 -720 0 0 {name=M6
l=0.5u
w=3u
ng=1
m=1
as=1.02p
ad=1.02p
ps=6.68u
pd=6.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3480 -750 3480 -770 {lab=rep}
C {lab_pin.sym} 3480 -770 0 1 {name=l33 sig_type=std_logic lab=rep}
N 3480 -690 3480 -670 {lab=vss}
C {lab_pin.sym} 3480 -670 0 1 {name=l34 sig_type=std_logic lab=vss}
N 3440 -720 3420 -720 {lab=vamp}
C {lab_pin.sym} 3420 -720 0 0 {name=l35 sig_type=std_logic lab=vamp}
N 3480 -720 3560 -720 {lab=vss}
C {lab_pin.sym} 3560 -720 0 1 {name=l36 sig_type=std_logic lab=vss}
T {replica at vmid + delta} 3420 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 -720 0 0 {name=M7
l=0.5u
w=3u
ng=1
m=1
as=1.02p
ad=1.02p
ps=6.68u
pd=6.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3780 -750 3780 -770 {lab=rep}
C {lab_pin.sym} 3780 -770 0 1 {name=l37 sig_type=std_logic lab=rep}
N 3780 -690 3780 -670 {lab=vss}
C {lab_pin.sym} 3780 -670 0 1 {name=l38 sig_type=std_logic lab=vss}
N 3740 -720 3720 -720 {lab=vminus}
C {lab_pin.sym} 3720 -720 0 0 {name=l39 sig_type=std_logic lab=vminus}
N 3780 -720 3860 -720 {lab=vss}
C {lab_pin.sym} 3860 -720 0 1 {name=l40 sig_type=std_logic lab=vss}
T {replica at vmid - delta} 3720 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 -720 0 0 {name=M11
l=1u
w=24u
ng=4
m=1
as=6.36p
ad=4.56p
ps=38.12u
pd=25.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4080 -750 4080 -770 {lab=vdd}
C {lab_pin.sym} 4080 -770 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 4080 -690 4080 -670 {lab=rep}
C {lab_pin.sym} 4080 -670 0 1 {name=l42 sig_type=std_logic lab=rep}
N 4040 -720 4020 -720 {lab=rep}
C {lab_pin.sym} 4020 -720 0 0 {name=l43 sig_type=std_logic lab=rep}
N 4080 -720 4160 -720 {lab=vdd}
C {lab_pin.sym} 4160 -720 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {replica load, same as M4} 4020 -650 0 0 0.25 0.25 {}
T {Comparison and integrator} 0 -260 0 0 0.4 0.4 {layer=4}
L 4 0 -230 400 -230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -100 0 0 {name=M5
l=1u
w=24u
ng=4
m=1
as=6.36p
ad=4.56p
ps=38.12u
pd=25.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 80 -130 80 -150 {lab=vdd}
C {lab_pin.sym} 80 -150 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 80 -70 80 -50 {lab=x}
C {lab_pin.sym} 80 -50 0 1 {name=l46 sig_type=std_logic lab=x}
N 40 -100 20 -100 {lab=det}
C {lab_pin.sym} 20 -100 0 0 {name=l47 sig_type=std_logic lab=det}
N 80 -100 160 -100 {lab=vdd}
C {lab_pin.sym} 160 -100 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {detector current into x} 20 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -100 0 0 {name=M12
l=1u
w=24u
ng=4
m=1
as=6.36p
ad=4.56p
ps=38.12u
pd=25.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 -130 380 -150 {lab=vdd}
C {lab_pin.sym} 380 -150 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 380 -70 380 -50 {lab=nrep}
C {lab_pin.sym} 380 -50 0 1 {name=l50 sig_type=std_logic lab=nrep}
N 340 -100 320 -100 {lab=rep}
C {lab_pin.sym} 320 -100 0 0 {name=l51 sig_type=std_logic lab=rep}
N 380 -100 460 -100 {lab=vdd}
C {lab_pin.sym} 460 -100 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {replica current} 320 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -100 0 0 {name=M13
l=2u
w=8u
ng=1
m=1
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 680 -130 680 -150 {lab=nrep}
C {lab_pin.sym} 680 -150 0 1 {name=l53 sig_type=std_logic lab=nrep}
N 680 -70 680 -50 {lab=vss}
C {lab_pin.sym} 680 -50 0 1 {name=l54 sig_type=std_logic lab=vss}
N 640 -100 620 -100 {lab=nrep}
C {lab_pin.sym} 620 -100 0 0 {name=l55 sig_type=std_logic lab=nrep}
N 680 -100 760 -100 {lab=vss}
C {lab_pin.sym} 760 -100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {replica current diode} 620 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -100 0 0 {name=M14
l=2u
w=8u
ng=1
m=1
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 980 -130 980 -150 {lab=x}
C {lab_pin.sym} 980 -150 0 1 {name=l57 sig_type=std_logic lab=x}
N 980 -70 980 -50 {lab=vss}
C {lab_pin.sym} 980 -50 0 1 {name=l58 sig_type=std_logic lab=vss}
N 940 -100 920 -100 {lab=nrep}
C {lab_pin.sym} 920 -100 0 0 {name=l59 sig_type=std_logic lab=nrep}
N 980 -100 1060 -100 {lab=vss}
C {lab_pin.sym} 1060 -100 0 1 {name=l60 sig_type=std_logic lab=vss}
T {replica current out of x} 920 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -100 0 0 {name=C3
model=cap_cmim
w=1e-05
l=1e-05
m=1
spiceprefix=X}
N 1260 -130 1260 -150 {lab=vdd}
C {lab_pin.sym} 1260 -150 0 1 {name=l61 sig_type=std_logic lab=vdd}
N 1260 -70 1260 -50 {lab=xc}
C {lab_pin.sym} 1260 -50 0 1 {name=l62 sig_type=std_logic lab=xc}
T {integrator} 1220 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -100 0 0 {name=M8
l=0.5u
w=16u
ng=4
m=1
as=4.24p
ad=3.04p
ps=26.12u
pd=17.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1580 -130 1580 -150 {lab=vdd}
C {lab_pin.sym} 1580 -150 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 1580 -70 1580 -50 {lab=ntail}
C {lab_pin.sym} 1580 -50 0 1 {name=l64 sig_type=std_logic lab=ntail}
N 1540 -100 1520 -100 {lab=x}
C {lab_pin.sym} 1520 -100 0 0 {name=l65 sig_type=std_logic lab=x}
N 1580 -100 1660 -100 {lab=vdd}
C {lab_pin.sym} 1660 -100 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {tail trim} 1520 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -100 0 0 {name=M9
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
N 1880 -130 1880 -150 {lab=vdd}
C {lab_pin.sym} 1880 -150 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 1880 -70 1880 -50 {lab=rst}
C {lab_pin.sym} 1880 -50 0 1 {name=l68 sig_type=std_logic lab=rst}
N 1840 -100 1820 -100 {lab=en}
C {lab_pin.sym} 1820 -100 0 0 {name=l69 sig_type=std_logic lab=en}
N 1880 -100 1960 -100 {lab=vdd}
C {lab_pin.sym} 1960 -100 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {reset while off} 1820 -30 0 0 0.25 0.25 {}
T {Fast attack} 3400 -260 0 0 0.4 0.4 {layer=4}
L 4 3400 -230 3800 -230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 -100 0 0 {name=M17
l=1u
w=24u
ng=4
m=1
as=6.36p
ad=4.56p
ps=38.12u
pd=25.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3480 -130 3480 -150 {lab=vdd}
C {lab_pin.sym} 3480 -150 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 3480 -70 3480 -50 {lab=fa}
C {lab_pin.sym} 3480 -50 0 1 {name=l72 sig_type=std_logic lab=fa}
N 3440 -100 3420 -100 {lab=det}
C {lab_pin.sym} 3420 -100 0 0 {name=l73 sig_type=std_logic lab=det}
N 3480 -100 3560 -100 {lab=vdd}
C {lab_pin.sym} 3560 -100 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {detector current} 3420 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 -100 0 0 {name=M18
l=2u
w=8.64u
ng=1
m=1
as=2.9376p
ad=2.9376p
ps=17.96u
pd=17.96u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3780 -130 3780 -150 {lab=fa}
C {lab_pin.sym} 3780 -150 0 1 {name=l75 sig_type=std_logic lab=fa}
N 3780 -70 3780 -50 {lab=vss}
C {lab_pin.sym} 3780 -50 0 1 {name=l76 sig_type=std_logic lab=vss}
N 3740 -100 3720 -100 {lab=nrep}
C {lab_pin.sym} 3720 -100 0 0 {name=l77 sig_type=std_logic lab=nrep}
N 3780 -100 3860 -100 {lab=vss}
C {lab_pin.sym} 3860 -100 0 1 {name=l78 sig_type=std_logic lab=vss}
T {threshold, trips near
1.5 times the target} 3720 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 -100 0 0 {name=M19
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
N 4080 -130 4080 -150 {lab=ntail}
C {lab_pin.sym} 4080 -150 0 1 {name=l79 sig_type=std_logic lab=ntail}
N 4080 -70 4080 -50 {lab=vss}
C {lab_pin.sym} 4080 -50 0 1 {name=l80 sig_type=std_logic lab=vss}
N 4040 -100 4020 -100 {lab=fa}
C {lab_pin.sym} 4020 -100 0 0 {name=l81 sig_type=std_logic lab=fa}
N 4080 -100 4160 -100 {lab=vss}
C {lab_pin.sym} 4160 -100 0 1 {name=l82 sig_type=std_logic lab=vss}
T {clamp on the tail line} 4020 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -100 0 0 {name=M10
l=0.5u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2180 -130 2180 -150 {lab=rst}
C {lab_pin.sym} 2180 -150 0 1 {name=l83 sig_type=std_logic lab=rst}
N 2180 -70 2180 -50 {lab=x}
C {lab_pin.sym} 2180 -50 0 1 {name=l84 sig_type=std_logic lab=x}
N 2140 -100 2120 -100 {lab=x}
C {lab_pin.sym} 2120 -100 0 0 {name=l85 sig_type=std_logic lab=x}
N 2180 -100 2260 -100 {lab=vdd}
C {lab_pin.sym} 2260 -100 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {start diode, sets the
start current of M8} 2120 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 400 0 0 {name=M20
l=4u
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
N 80 370 80 350 {lab=x}
C {lab_pin.sym} 80 350 0 1 {name=l87 sig_type=std_logic lab=x}
N 80 430 80 450 {lab=vss}
C {lab_pin.sym} 80 450 0 1 {name=l88 sig_type=std_logic lab=vss}
N 40 400 20 400 {lab=en_b}
C {lab_pin.sym} 20 400 0 0 {name=l89 sig_type=std_logic lab=en_b}
N 80 400 160 400 {lab=vss}
C {lab_pin.sym} 160 400 0 1 {name=l90 sig_type=std_logic lab=vss}
T {start diode current
while off} 20 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=M21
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
N 380 370 380 350 {lab=vdd}
C {lab_pin.sym} 380 350 0 1 {name=l91 sig_type=std_logic lab=vdd}
N 380 430 380 450 {lab=en_b}
C {lab_pin.sym} 380 450 0 1 {name=l92 sig_type=std_logic lab=en_b}
N 340 400 320 400 {lab=en}
C {lab_pin.sym} 320 400 0 0 {name=l93 sig_type=std_logic lab=en}
N 380 400 460 400 {lab=vdd}
C {lab_pin.sym} 460 400 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {enable inverter} 320 470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 400 0 0 {name=M22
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
N 680 370 680 350 {lab=en_b}
C {lab_pin.sym} 680 350 0 1 {name=l95 sig_type=std_logic lab=en_b}
N 680 430 680 450 {lab=vss}
C {lab_pin.sym} 680 450 0 1 {name=l96 sig_type=std_logic lab=vss}
N 640 400 620 400 {lab=en}
C {lab_pin.sym} 620 400 0 0 {name=l97 sig_type=std_logic lab=en}
N 680 400 760 400 {lab=vss}
C {lab_pin.sym} 760 400 0 1 {name=l98 sig_type=std_logic lab=vss}
T {enable inverter} 620 470 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2460 -100 0 0 {name=R5
w=1e-06
l=8e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2460 -130 2460 -150 {lab=xc}
C {lab_pin.sym} 2460 -150 0 1 {name=l99 sig_type=std_logic lab=xc}
N 2460 -70 2460 -50 {lab=x}
C {lab_pin.sym} 2460 -50 0 1 {name=l100 sig_type=std_logic lab=x}
T {loop zero} 2420 -30 0 0 0.25 0.25 {}
