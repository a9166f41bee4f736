v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
aac.sch  amplitude control loop, mean-square detector
------------------------------------------------------------} -40 -1400 0 0 0.4 0.4 {}
C {ipin.sym} -500 -1300 0 0 {name=p1 lab=d_p sim_pinnumber=1}
C {ipin.sym} -500 -1270 0 0 {name=p2 lab=d_n sim_pinnumber=2}
C {iopin.sym} -500 -1240 0 0 {name=p3 lab=ntail sim_pinnumber=3}
C {ipin.sym} -500 -1210 0 0 {name=p4 lab=vamp sim_pinnumber=4}
C {ipin.sym} -500 -1180 0 0 {name=p5 lab=en sim_pinnumber=5}
C {iopin.sym} -500 -1150 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -500 -1120 0 0 {name=p7 lab=vss sim_pinnumber=7}
T {Threshold and detector} 0 -1280 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/rppd.sym} 0 -1150 0 0 {name=R1
w=1e-06
l=1.14e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 -1180 0 -1200 {lab=vamp}
C {lab_pin.sym} 0 -1200 0 1 {name=l1 sig_type=std_logic lab=vamp}
N 0 -1120 0 -1100 {lab=vmid}
C {lab_pin.sym} 0 -1100 0 1 {name=l2 sig_type=std_logic lab=vmid}
T {upper half of the
threshold} -40 -1080 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 -1150 0 0 {name=R2
w=1e-06
l=1.14e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 300 -1180 300 -1200 {lab=vmid}
C {lab_pin.sym} 300 -1200 0 1 {name=l3 sig_type=std_logic lab=vmid}
N 300 -1120 300 -1100 {lab=vminus}
C {lab_pin.sym} 300 -1100 0 1 {name=l4 sig_type=std_logic lab=vminus}
T {lower half, same as R1} 260 -1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1150 0 0 {name=M1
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
N 620 -1180 620 -1200 {lab=vminus}
C {lab_pin.sym} 620 -1200 0 1 {name=l5 sig_type=std_logic lab=vminus}
N 620 -1120 620 -1100 {lab=vss}
C {lab_pin.sym} 620 -1100 0 1 {name=l6 sig_type=std_logic lab=vss}
N 580 -1150 560 -1150 {lab=vminus}
C {lab_pin.sym} 560 -1150 0 0 {name=l7 sig_type=std_logic lab=vminus}
N 620 -1150 700 -1150 {lab=vss}
C {lab_pin.sym} 700 -1150 0 1 {name=l8 sig_type=std_logic lab=vss}
T {diode, sets vminus
with the 25 uA line} 560 -1080 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 -1150 0 0 {name=C1
model=cap_cmim
w=6.3e-06
l=6.3e-06
m=1
spiceprefix=X}
N 900 -1180 900 -1200 {lab=d_p}
C {lab_pin.sym} 900 -1200 0 1 {name=l9 sig_type=std_logic lab=d_p}
N 900 -1120 900 -1100 {lab=gdp}
C {lab_pin.sym} 900 -1100 0 1 {name=l10 sig_type=std_logic lab=gdp}
T {coupling} 860 -1080 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -1150 0 0 {name=C2
model=cap_cmim
w=6.3e-06
l=6.3e-06
m=1
spiceprefix=X}
N 1200 -1180 1200 -1200 {lab=d_n}
C {lab_pin.sym} 1200 -1200 0 1 {name=l11 sig_type=std_logic lab=d_n}
N 1200 -1120 1200 -1100 {lab=gdn}
C {lab_pin.sym} 1200 -1100 0 1 {name=l12 sig_type=std_logic lab=gdn}
T {coupling, same as C1} 1160 -1080 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -1150 0 0 {name=C4
model=cap_cmim
w=6.3e-06
l=6.3e-06
m=1
spiceprefix=X}
N 1500 -1180 1500 -1200 {lab=gdp}
C {lab_pin.sym} 1500 -1200 0 1 {name=l13 sig_type=std_logic lab=gdp}
N 1500 -1120 1500 -1100 {lab=vss}
C {lab_pin.sym} 1500 -1100 0 1 {name=l14 sig_type=std_logic lab=vss}
T {divider, halves the
drain swing} 1460 -1080 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -1150 0 0 {name=C5
model=cap_cmim
w=6.3e-06
l=6.3e-06
m=1
spiceprefix=X}
N 1800 -1180 1800 -1200 {lab=gdn}
C {lab_pin.sym} 1800 -1200 0 1 {name=l15 sig_type=std_logic lab=gdn}
N 1800 -1120 1800 -1100 {lab=vss}
C {lab_pin.sym} 1800 -1100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {divider, same as C4} 1760 -1080 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2100 -1150 0 0 {name=R3
w=5e-07
l=1e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2100 -1180 2100 -1200 {lab=gdp}
C {lab_pin.sym} 2100 -1200 0 1 {name=l17 sig_type=std_logic lab=gdp}
N 2100 -1120 2100 -1100 {lab=vmid}
C {lab_pin.sym} 2100 -1100 0 1 {name=l18 sig_type=std_logic lab=vmid}
T {gate bias, settles
within 1 ns} 2060 -1080 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 -1150 0 0 {name=R4
w=5e-07
l=1e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2400 -1180 2400 -1200 {lab=gdn}
C {lab_pin.sym} 2400 -1200 0 1 {name=l19 sig_type=std_logic lab=gdn}
N 2400 -1120 2400 -1100 {lab=vmid}
C {lab_pin.sym} 2400 -1100 0 1 {name=l20 sig_type=std_logic lab=vmid}
T {gate bias, same as R3} 2360 -1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -1150 0 0 {name=M2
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
N 2720 -1180 2720 -1200 {lab=det}
C {lab_pin.sym} 2720 -1200 0 1 {name=l21 sig_type=std_logic lab=det}
N 2720 -1120 2720 -1100 {lab=vss}
C {lab_pin.sym} 2720 -1100 0 1 {name=l22 sig_type=std_logic lab=vss}
N 2680 -1150 2660 -1150 {lab=gdp}
C {lab_pin.sym} 2660 -1150 0 0 {name=l23 sig_type=std_logic lab=gdp}
N 2720 -1150 2800 -1150 {lab=vss}
C {lab_pin.sym} 2800 -1150 0 1 {name=l24 sig_type=std_logic lab=vss}
T {square-law detector} 2660 -1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -1150 0 0 {name=M3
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
N 3020 -1180 3020 -1200 {lab=det}
C {lab_pin.sym} 3020 -1200 0 1 {name=l25 sig_type=std_logic lab=det}
N 3020 -1120 3020 -1100 {lab=vss}
C {lab_pin.sym} 3020 -1100 0 1 {name=l26 sig_type=std_logic lab=vss}
N 2980 -1150 2960 -1150 {lab=gdn}
C {lab_pin.sym} 2960 -1150 0 0 {name=l27 sig_type=std_logic lab=gdn}
N 3020 -1150 3100 -1150 {lab=vss}
C {lab_pin.sym} 3100 -1150 0 1 {name=l28 sig_type=std_logic lab=vss}
T {detector, same as M2} 2960 -1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -1150 0 0 {name=M6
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
N 3320 -1180 3320 -1200 {lab=rep}
C {lab_pin.sym} 3320 -1200 0 1 {name=l29 sig_type=std_logic lab=rep}
N 3320 -1120 3320 -1100 {lab=vss}
C {lab_pin.sym} 3320 -1100 0 1 {name=l30 sig_type=std_logic lab=vss}
N 3280 -1150 3260 -1150 {lab=vamp}
C {lab_pin.sym} 3260 -1150 0 0 {name=l31 sig_type=std_logic lab=vamp}
N 3320 -1150 3400 -1150 {lab=vss}
C {lab_pin.sym} 3400 -1150 0 1 {name=l32 sig_type=std_logic lab=vss}
T {replica at vmid + delta,
same as M2} 3260 -1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -1150 0 0 {name=M7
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
N 3620 -1180 3620 -1200 {lab=rep}
C {lab_pin.sym} 3620 -1200 0 1 {name=l33 sig_type=std_logic lab=rep}
N 3620 -1120 3620 -1100 {lab=vss}
C {lab_pin.sym} 3620 -1100 0 1 {name=l34 sig_type=std_logic lab=vss}
N 3580 -1150 3560 -1150 {lab=vminus}
C {lab_pin.sym} 3560 -1150 0 0 {name=l35 sig_type=std_logic lab=vminus}
N 3620 -1150 3700 -1150 {lab=vss}
C {lab_pin.sym} 3700 -1150 0 1 {name=l36 sig_type=std_logic lab=vss}
T {replica at vmid - delta} 3560 -1080 0 0 0.25 0.25 {}
T {Mirrors} 0 -930 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=M4
l=0.5u
w=6u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 -830 20 -850 {lab=vdd}
C {lab_pin.sym} 20 -850 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 20 -770 20 -750 {lab=x4}
C {lab_pin.sym} 20 -750 0 1 {name=l38 sig_type=std_logic lab=x4}
N -20 -800 -40 -800 {lab=det}
C {lab_pin.sym} -40 -800 0 0 {name=l39 sig_type=std_logic lab=det}
N 20 -800 100 -800 {lab=vdd}
C {lab_pin.sym} 100 -800 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {detector load, small
so det settles in 1 ns} -40 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=M4c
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
N 320 -830 320 -850 {lab=x4}
C {lab_pin.sym} 320 -850 0 1 {name=l41 sig_type=std_logic lab=x4}
N 320 -770 320 -750 {lab=det}
C {lab_pin.sym} 320 -750 0 1 {name=l42 sig_type=std_logic lab=det}
N 280 -800 260 -800 {lab=pc}
C {lab_pin.sym} 260 -800 0 0 {name=l43 sig_type=std_logic lab=pc}
N 320 -800 400 -800 {lab=vdd}
C {lab_pin.sym} 400 -800 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {cascode, matches the
Vds of M5} 260 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=M5
l=0.5u
w=6u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 620 -830 620 -850 {lab=vdd}
C {lab_pin.sym} 620 -850 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 620 -770 620 -750 {lab=x5}
C {lab_pin.sym} 620 -750 0 1 {name=l46 sig_type=std_logic lab=x5}
N 580 -800 560 -800 {lab=det}
C {lab_pin.sym} 560 -800 0 0 {name=l47 sig_type=std_logic lab=det}
N 620 -800 700 -800 {lab=vdd}
C {lab_pin.sym} 700 -800 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {detector current,
same as M4} 560 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=M5c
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
N 920 -830 920 -850 {lab=x5}
C {lab_pin.sym} 920 -850 0 1 {name=l49 sig_type=std_logic lab=x5}
N 920 -770 920 -750 {lab=x}
C {lab_pin.sym} 920 -750 0 1 {name=l50 sig_type=std_logic lab=x}
N 880 -800 860 -800 {lab=pc}
C {lab_pin.sym} 860 -800 0 0 {name=l51 sig_type=std_logic lab=pc}
N 920 -800 1000 -800 {lab=vdd}
C {lab_pin.sym} 1000 -800 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {cascode, keeps the
balance off x} 860 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=M11
l=0.5u
w=6u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1220 -830 1220 -850 {lab=vdd}
C {lab_pin.sym} 1220 -850 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 1220 -770 1220 -750 {lab=rep}
C {lab_pin.sym} 1220 -750 0 1 {name=l54 sig_type=std_logic lab=rep}
N 1180 -800 1160 -800 {lab=rep}
C {lab_pin.sym} 1160 -800 0 0 {name=l55 sig_type=std_logic lab=rep}
N 1220 -800 1300 -800 {lab=vdd}
C {lab_pin.sym} 1300 -800 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {replica load, same as M4} 1160 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -800 0 0 {name=M12
l=0.5u
w=6u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1520 -830 1520 -850 {lab=vdd}
C {lab_pin.sym} 1520 -850 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 1520 -770 1520 -750 {lab=nrep}
C {lab_pin.sym} 1520 -750 0 1 {name=l58 sig_type=std_logic lab=nrep}
N 1480 -800 1460 -800 {lab=rep}
C {lab_pin.sym} 1460 -800 0 0 {name=l59 sig_type=std_logic lab=rep}
N 1520 -800 1600 -800 {lab=vdd}
C {lab_pin.sym} 1600 -800 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {replica current,
same as M4} 1460 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -800 0 0 {name=M13
l=0.5u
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
N 1820 -830 1820 -850 {lab=x13}
C {lab_pin.sym} 1820 -850 0 1 {name=l61 sig_type=std_logic lab=x13}
N 1820 -770 1820 -750 {lab=vss}
C {lab_pin.sym} 1820 -750 0 1 {name=l62 sig_type=std_logic lab=vss}
N 1780 -800 1760 -800 {lab=nrep}
C {lab_pin.sym} 1760 -800 0 0 {name=l63 sig_type=std_logic lab=nrep}
N 1820 -800 1900 -800 {lab=vss}
C {lab_pin.sym} 1900 -800 0 1 {name=l64 sig_type=std_logic lab=vss}
T {replica diode} 1760 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -800 0 0 {name=M13c
l=1u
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
N 2120 -830 2120 -850 {lab=nrep}
C {lab_pin.sym} 2120 -850 0 1 {name=l65 sig_type=std_logic lab=nrep}
N 2120 -770 2120 -750 {lab=x13}
C {lab_pin.sym} 2120 -750 0 1 {name=l66 sig_type=std_logic lab=x13}
N 2080 -800 2060 -800 {lab=nc}
C {lab_pin.sym} 2060 -800 0 0 {name=l67 sig_type=std_logic lab=nc}
N 2120 -800 2200 -800 {lab=vss}
C {lab_pin.sym} 2200 -800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {cascode of the diode} 2060 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -800 0 0 {name=M14
l=0.5u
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
N 2420 -830 2420 -850 {lab=x14}
C {lab_pin.sym} 2420 -850 0 1 {name=l69 sig_type=std_logic lab=x14}
N 2420 -770 2420 -750 {lab=vss}
C {lab_pin.sym} 2420 -750 0 1 {name=l70 sig_type=std_logic lab=vss}
N 2380 -800 2360 -800 {lab=nrep}
C {lab_pin.sym} 2360 -800 0 0 {name=l71 sig_type=std_logic lab=nrep}
N 2420 -800 2500 -800 {lab=vss}
C {lab_pin.sym} 2500 -800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {replica current out
of x, same as M13} 2360 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -800 0 0 {name=M14c
l=1u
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
N 2720 -830 2720 -850 {lab=x}
C {lab_pin.sym} 2720 -850 0 1 {name=l73 sig_type=std_logic lab=x}
N 2720 -770 2720 -750 {lab=x14}
C {lab_pin.sym} 2720 -750 0 1 {name=l74 sig_type=std_logic lab=x14}
N 2680 -800 2660 -800 {lab=nc}
C {lab_pin.sym} 2660 -800 0 0 {name=l75 sig_type=std_logic lab=nc}
N 2720 -800 2800 -800 {lab=vss}
C {lab_pin.sym} 2800 -800 0 1 {name=l76 sig_type=std_logic lab=vss}
T {cascode, same as M13c} 2660 -730 0 0 0.25 0.25 {}
T {Cascode bias} 0 -580 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=M32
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
N 20 -480 20 -500 {lab=pc}
C {lab_pin.sym} 20 -500 0 1 {name=l77 sig_type=std_logic lab=pc}
N 20 -420 20 -400 {lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l78 sig_type=std_logic lab=vss}
N -20 -450 -40 -450 {lab=vminus}
C {lab_pin.sym} -40 -450 0 0 {name=l79 sig_type=std_logic lab=vminus}
N 20 -450 100 -450 {lab=vss}
C {lab_pin.sym} 100 -450 0 1 {name=l80 sig_type=std_logic lab=vss}
T {25 uA from the
threshold line} -40 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=M33
l=3u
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
N 320 -480 320 -500 {lab=vdd}
C {lab_pin.sym} 320 -500 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 320 -420 320 -400 {lab=pc}
C {lab_pin.sym} 320 -400 0 1 {name=l82 sig_type=std_logic lab=pc}
N 280 -450 260 -450 {lab=pc}
C {lab_pin.sym} 260 -450 0 0 {name=l83 sig_type=std_logic lab=pc}
N 320 -450 400 -450 {lab=vdd}
C {lab_pin.sym} 400 -450 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {sets pc near
vdd - 0.9 V} 260 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -450 0 0 {name=M35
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
N 620 -480 620 -500 {lab=pc}
C {lab_pin.sym} 620 -500 0 1 {name=l85 sig_type=std_logic lab=pc}
N 620 -420 620 -400 {lab=vss}
C {lab_pin.sym} 620 -400 0 1 {name=l86 sig_type=std_logic lab=vss}
N 580 -450 560 -450 {lab=en_b}
C {lab_pin.sym} 560 -450 0 0 {name=l87 sig_type=std_logic lab=en_b}
N 620 -450 700 -450 {lab=vss}
C {lab_pin.sym} 700 -450 0 1 {name=l88 sig_type=std_logic lab=vss}
T {holds pc low while
off, to avoid a latch} 560 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -450 0 0 {name=M30
l=0.5u
w=3u
ng=1
m=1
as=1.02p
ad=1.02p
ps=6.68u
pd=6.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 920 -480 920 -500 {lab=vdd}
C {lab_pin.sym} 920 -500 0 1 {name=l89 sig_type=std_logic lab=vdd}
N 920 -420 920 -400 {lab=nc}
C {lab_pin.sym} 920 -400 0 1 {name=l90 sig_type=std_logic lab=nc}
N 880 -450 860 -450 {lab=rep}
C {lab_pin.sym} 860 -450 0 0 {name=l91 sig_type=std_logic lab=rep}
N 920 -450 1000 -450 {lab=vdd}
C {lab_pin.sym} 1000 -450 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {half the replica
current} 860 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -450 0 0 {name=M31
l=4u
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
N 1220 -480 1220 -500 {lab=nc}
C {lab_pin.sym} 1220 -500 0 1 {name=l93 sig_type=std_logic lab=nc}
N 1220 -420 1220 -400 {lab=vss}
C {lab_pin.sym} 1220 -400 0 1 {name=l94 sig_type=std_logic lab=vss}
N 1180 -450 1160 -450 {lab=nc}
C {lab_pin.sym} 1160 -450 0 0 {name=l95 sig_type=std_logic lab=nc}
N 1220 -450 1300 -450 {lab=vss}
C {lab_pin.sym} 1300 -450 0 1 {name=l96 sig_type=std_logic lab=vss}
T {sets nc near 0.7 V} 1160 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -450 0 0 {name=M36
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
N 1520 -480 1520 -500 {lab=vdd}
C {lab_pin.sym} 1520 -500 0 1 {name=l97 sig_type=std_logic lab=vdd}
N 1520 -420 1520 -400 {lab=nc}
C {lab_pin.sym} 1520 -400 0 1 {name=l98 sig_type=std_logic lab=nc}
N 1480 -450 1460 -450 {lab=en}
C {lab_pin.sym} 1460 -450 0 0 {name=l99 sig_type=std_logic lab=en}
N 1520 -450 1600 -450 {lab=vdd}
C {lab_pin.sym} 1600 -450 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {holds nc high
while off} 1460 -380 0 0 0.25 0.25 {}
T {Integrator and trim} 0 -230 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C3
model=cap_cmim
w=1e-05
l=1e-05
m=1
spiceprefix=X}
N 0 -130 0 -150 {lab=vdd}
C {lab_pin.sym} 0 -150 0 1 {name=l101 sig_type=std_logic lab=vdd}
N 0 -70 0 -50 {lab=xc}
C {lab_pin.sym} 0 -50 0 1 {name=l102 sig_type=std_logic lab=xc}
T {integrator} -40 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R5
w=1e-06
l=8e-05
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 300 -130 300 -150 {lab=xc}
C {lab_pin.sym} 300 -150 0 1 {name=l103 sig_type=std_logic lab=xc}
N 300 -70 300 -50 {lab=x}
C {lab_pin.sym} 300 -50 0 1 {name=l104 sig_type=std_logic lab=x}
T {loop zero} 260 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M24
l=0.13u
w=72u
ng=18
m=1
as=14.88p
ad=13.68p
ps=87.44u
pd=78.84u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 620 -130 620 -150 {lab=s23}
C {lab_pin.sym} 620 -150 0 1 {name=l105 sig_type=std_logic lab=s23}
N 620 -70 620 -50 {lab=s8}
C {lab_pin.sym} 620 -50 0 1 {name=l106 sig_type=std_logic lab=s8}
N 580 -100 560 -100 {lab=fa}
C {lab_pin.sym} 560 -100 0 0 {name=l107 sig_type=std_logic lab=fa}
N 620 -100 700 -100 {lab=vdd}
C {lab_pin.sym} 700 -100 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {cuts the trim on
fast attack} 560 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M8
l=0.5u
w=216u
ng=54
m=1
as=42.24p
ad=41.04p
ps=245.12u
pd=236.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 920 -130 920 -150 {lab=s8}
C {lab_pin.sym} 920 -150 0 1 {name=l109 sig_type=std_logic lab=s8}
N 920 -70 920 -50 {lab=ntail}
C {lab_pin.sym} 920 -50 0 1 {name=l110 sig_type=std_logic lab=ntail}
N 880 -100 860 -100 {lab=x}
C {lab_pin.sym} 860 -100 0 0 {name=l111 sig_type=std_logic lab=x}
N 920 -100 1000 -100 {lab=vdd}
C {lab_pin.sym} 1000 -100 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {tail trim, sized with
the tail line diode} 860 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M9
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
N 1220 -130 1220 -150 {lab=vdd}
C {lab_pin.sym} 1220 -150 0 1 {name=l113 sig_type=std_logic lab=vdd}
N 1220 -70 1220 -50 {lab=rst}
C {lab_pin.sym} 1220 -50 0 1 {name=l114 sig_type=std_logic lab=rst}
N 1180 -100 1160 -100 {lab=en}
C {lab_pin.sym} 1160 -100 0 0 {name=l115 sig_type=std_logic lab=en}
N 1220 -100 1300 -100 {lab=vdd}
C {lab_pin.sym} 1300 -100 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {reset while off} 1160 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M10
l=0.5u
w=20u
ng=5
m=1
as=4.4p
ad=4.4p
ps=26.2u
pd=26.2u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1520 -130 1520 -150 {lab=rst}
C {lab_pin.sym} 1520 -150 0 1 {name=l117 sig_type=std_logic lab=rst}
N 1520 -70 1520 -50 {lab=x}
C {lab_pin.sym} 1520 -50 0 1 {name=l118 sig_type=std_logic lab=x}
N 1480 -100 1460 -100 {lab=x}
C {lab_pin.sym} 1460 -100 0 0 {name=l119 sig_type=std_logic lab=x}
N 1520 -100 1600 -100 {lab=vdd}
C {lab_pin.sym} 1600 -100 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {start diode, M8 over 10.8} 1460 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=M20
l=0.5u
w=24u
ng=4
m=1
as=6.36p
ad=4.56p
ps=38.12u
pd=25.52u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1820 -130 1820 -150 {lab=x}
C {lab_pin.sym} 1820 -150 0 1 {name=l121 sig_type=std_logic lab=x}
N 1820 -70 1820 -50 {lab=s20}
C {lab_pin.sym} 1820 -50 0 1 {name=l122 sig_type=std_logic lab=s20}
N 1780 -100 1760 -100 {lab=vminus}
C {lab_pin.sym} 1760 -100 0 0 {name=l123 sig_type=std_logic lab=vminus}
N 1820 -100 1900 -100 {lab=vss}
C {lab_pin.sym} 1900 -100 0 1 {name=l124 sig_type=std_logic lab=vss}
T {start current, 100 uA
from the threshold line} 1760 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=M28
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
N 2120 -130 2120 -150 {lab=s20}
C {lab_pin.sym} 2120 -150 0 1 {name=l125 sig_type=std_logic lab=s20}
N 2120 -70 2120 -50 {lab=vss}
C {lab_pin.sym} 2120 -50 0 1 {name=l126 sig_type=std_logic lab=vss}
N 2080 -100 2060 -100 {lab=en_b}
C {lab_pin.sym} 2060 -100 0 0 {name=l127 sig_type=std_logic lab=en_b}
N 2120 -100 2200 -100 {lab=vss}
C {lab_pin.sym} 2200 -100 0 1 {name=l128 sig_type=std_logic lab=vss}
T {start switch} 2060 -30 0 0 0.25 0.25 {}
T {Fast attack and enable} 0 120 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M17
l=0.5u
w=6u
ng=1
m=1
as=2.04p
ad=2.04p
ps=12.68u
pd=12.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 220 20 200 {lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l129 sig_type=std_logic lab=vdd}
N 20 280 20 300 {lab=fa}
C {lab_pin.sym} 20 300 0 1 {name=l130 sig_type=std_logic lab=fa}
N -20 250 -40 250 {lab=det}
C {lab_pin.sym} -40 250 0 0 {name=l131 sig_type=std_logic lab=det}
N 20 250 100 250 {lab=vdd}
C {lab_pin.sym} 100 250 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {detector current,
same as M4} -40 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M18
l=0.5u
w=2.04u
ng=1
m=1
as=0.6936p
ad=0.6936p
ps=4.76u
pd=4.76u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 320 220 320 200 {lab=fa}
C {lab_pin.sym} 320 200 0 1 {name=l133 sig_type=std_logic lab=fa}
N 320 280 320 300 {lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l134 sig_type=std_logic lab=vss}
N 280 250 260 250 {lab=nrep}
C {lab_pin.sym} 260 250 0 0 {name=l135 sig_type=std_logic lab=nrep}
N 320 250 400 250 {lab=vss}
C {lab_pin.sym} 400 250 0 1 {name=l136 sig_type=std_logic lab=vss}
T {1.02 times the replica,
trips 1% over target} 260 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M23
l=0.13u
w=72u
ng=18
m=1
as=14.88p
ad=13.68p
ps=87.44u
pd=78.84u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 620 220 620 200 {lab=s29}
C {lab_pin.sym} 620 200 0 1 {name=l137 sig_type=std_logic lab=s29}
N 620 280 620 300 {lab=s23}
C {lab_pin.sym} 620 300 0 1 {name=l138 sig_type=std_logic lab=s23}
N 580 250 560 250 {lab=en_b}
C {lab_pin.sym} 560 250 0 0 {name=l139 sig_type=std_logic lab=en_b}
N 620 250 700 250 {lab=vdd}
C {lab_pin.sym} 700 250 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {no trim while off} 560 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=M29
l=0.5u
w=216u
ng=36
m=1
as=42.84p
ad=41.04p
ps=242.28u
pd=229.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2420 220 2420 200 {lab=vdd}
C {lab_pin.sym} 2420 200 0 1 {name=l141 sig_type=std_logic lab=vdd}
N 2420 280 2420 300 {lab=s29}
C {lab_pin.sym} 2420 300 0 1 {name=l142 sig_type=std_logic lab=s29}
N 2380 250 2360 250 {lab=rep}
C {lab_pin.sym} 2360 250 0 0 {name=l143 sig_type=std_logic lab=rep}
N 2420 250 2500 250 {lab=vdd}
C {lab_pin.sym} 2500 250 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {trim limit, 36 times
the replica current, the
top that ss_hot needs} 2360 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=M58
l=1u
w=17u
ng=3
m=1
as=4.08p
ad=4.08p
ps=24.1067u
pd=24.1067u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 920 220 920 200 {lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=l145 sig_type=std_logic lab=vdd}
N 920 280 920 300 {lab=s58}
C {lab_pin.sym} 920 300 0 1 {name=l146 sig_type=std_logic lab=s58}
N 880 250 860 250 {lab=vamp}
C {lab_pin.sym} 860 250 0 0 {name=l147 sig_type=std_logic lab=vamp}
N 920 250 1000 250 {lab=vdd}
C {lab_pin.sym} 1000 250 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {start relief, off at
1.08 V and about a third
of M20 at 1.32 V} 860 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M59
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
N 1220 220 1220 200 {lab=s58}
C {lab_pin.sym} 1220 200 0 1 {name=l149 sig_type=std_logic lab=s58}
N 1220 280 1220 300 {lab=x}
C {lab_pin.sym} 1220 300 0 1 {name=l150 sig_type=std_logic lab=x}
N 1180 250 1160 250 {lab=en}
C {lab_pin.sym} 1160 250 0 0 {name=l151 sig_type=std_logic lab=en}
N 1220 250 1300 250 {lab=vdd}
C {lab_pin.sym} 1300 250 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {start relief switch} 1160 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 250 0 0 {name=M25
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
N 2720 220 2720 200 {lab=vdd}
C {lab_pin.sym} 2720 200 0 1 {name=l153 sig_type=std_logic lab=vdd}
N 2720 280 2720 300 {lab=fab}
C {lab_pin.sym} 2720 300 0 1 {name=l154 sig_type=std_logic lab=fab}
N 2680 250 2660 250 {lab=fa}
C {lab_pin.sym} 2660 250 0 0 {name=l155 sig_type=std_logic lab=fa}
N 2720 250 2800 250 {lab=vdd}
C {lab_pin.sym} 2800 250 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {fast-attack inverter} 2660 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 250 0 0 {name=M26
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
N 3020 220 3020 200 {lab=fab}
C {lab_pin.sym} 3020 200 0 1 {name=l157 sig_type=std_logic lab=fab}
N 3020 280 3020 300 {lab=vss}
C {lab_pin.sym} 3020 300 0 1 {name=l158 sig_type=std_logic lab=vss}
N 2980 250 2960 250 {lab=fa}
C {lab_pin.sym} 2960 250 0 0 {name=l159 sig_type=std_logic lab=fa}
N 3020 250 3100 250 {lab=vss}
C {lab_pin.sym} 3100 250 0 1 {name=l160 sig_type=std_logic lab=vss}
T {fast-attack inverter} 2960 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 250 0 0 {name=M19
l=1u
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
N 3320 220 3320 200 {lab=vdd}
C {lab_pin.sym} 3320 200 0 1 {name=l161 sig_type=std_logic lab=vdd}
N 3320 280 3320 300 {lab=x}
C {lab_pin.sym} 3320 300 0 1 {name=l162 sig_type=std_logic lab=x}
N 3280 250 3260 250 {lab=fab}
C {lab_pin.sym} 3260 250 0 0 {name=l163 sig_type=std_logic lab=fab}
N 3320 250 3400 250 {lab=vdd}
C {lab_pin.sym} 3400 250 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {pulls x up on fast attack,
which caps the regulated
swing against mismatch} 3260 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=M21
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
N 1820 220 1820 200 {lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l165 sig_type=std_logic lab=vdd}
N 1820 280 1820 300 {lab=en_b}
C {lab_pin.sym} 1820 300 0 1 {name=l166 sig_type=std_logic lab=en_b}
N 1780 250 1760 250 {lab=en}
C {lab_pin.sym} 1760 250 0 0 {name=l167 sig_type=std_logic lab=en}
N 1820 250 1900 250 {lab=vdd}
C {lab_pin.sym} 1900 250 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {enable inverter} 1760 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=M22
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
N 2120 220 2120 200 {lab=en_b}
C {lab_pin.sym} 2120 200 0 1 {name=l169 sig_type=std_logic lab=en_b}
N 2120 280 2120 300 {lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l170 sig_type=std_logic lab=vss}
N 2080 250 2060 250 {lab=en}
C {lab_pin.sym} 2060 250 0 0 {name=l171 sig_type=std_logic lab=en}
N 2120 250 2200 250 {lab=vss}
C {lab_pin.sym} 2200 250 0 1 {name=l172 sig_type=std_logic lab=vss}
T {enable inverter} 2060 320 0 0 0.25 0.25 {}
