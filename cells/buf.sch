v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
buf.sch  output source followers, 4 mA each
------------------------------------------------------------} -40 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -500 -900 0 0 {name=p1 lab=in_p sim_pinnumber=1}
C {ipin.sym} -500 -870 0 0 {name=p2 lab=in_n sim_pinnumber=2}
C {opin.sym} -500 -840 0 0 {name=p3 lab=out_p sim_pinnumber=3}
C {opin.sym} -500 -810 0 0 {name=p4 lab=out_n sim_pinnumber=4}
C {ipin.sym} -500 -780 0 0 {name=p5 lab=nbuf sim_pinnumber=5}
C {iopin.sym} -500 -750 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -500 -720 0 0 {name=p7 lab=vss sim_pinnumber=7}
T {Followers} 0 -880 0 0 0.4 0.4 {layer=4}
L 4 0 -850 400 -850 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -720 0 0 {name=M1
l=0.13u
w=80u
ng=16
m=1
as=16.7p
ad=15.2p
ps=96.68u
pd=86.08u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 80 -750 80 -770 {lab=vdd}
C {lab_pin.sym} 80 -770 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 80 -690 80 -670 {lab=out_p}
C {lab_pin.sym} 80 -670 0 1 {name=l14 sig_type=std_logic lab=out_p}
N 40 -720 20 -720 {lab=in_p}
C {lab_pin.sym} 20 -720 0 0 {name=l16 sig_type=std_logic lab=in_p}
N 80 -720 160 -720 {lab=vss}
C {lab_pin.sym} 160 -720 0 1 {name=l18 sig_type=std_logic lab=vss}
T {follower, gm about 40 mS
at 4 mA with least Cgs} 20 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -720 0 0 {name=M2
l=0.13u
w=80u
ng=16
m=1
as=16.7p
ad=15.2p
ps=96.68u
pd=86.08u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 -750 380 -770 {lab=vdd}
C {lab_pin.sym} 380 -770 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 380 -690 380 -670 {lab=out_n}
C {lab_pin.sym} 380 -670 0 1 {name=l24 sig_type=std_logic lab=out_n}
N 340 -720 320 -720 {lab=in_n}
C {lab_pin.sym} 320 -720 0 0 {name=l26 sig_type=std_logic lab=in_n}
N 380 -720 460 -720 {lab=vss}
C {lab_pin.sym} 460 -720 0 1 {name=l28 sig_type=std_logic lab=vss}
T {follower, same as M1} 320 -650 0 0 0.25 0.25 {}
T {Sinks} 0 -560 0 0 0.4 0.4 {layer=4}
L 4 0 -530 400 -530 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -400 0 0 {name=M3
l=0.5u
w=320u
ng=80
m=1
as=62p
ad=60.8p
ps=359u
pd=350.4u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 80 -430 80 -450 {lab=out_p}
C {lab_pin.sym} 80 -450 0 1 {name=l34 sig_type=std_logic lab=out_p}
N 80 -370 80 -350 {lab=vss}
C {lab_pin.sym} 80 -350 0 1 {name=l36 sig_type=std_logic lab=vss}
N 40 -400 20 -400 {lab=nbuf}
C {lab_pin.sym} 20 -400 0 0 {name=l38 sig_type=std_logic lab=nbuf}
N 80 -400 160 -400 {lab=vss}
C {lab_pin.sym} 160 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {sink, 80 fingers of the 4u
reference unit, 40 x 100 uA} 20 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -400 0 0 {name=M4
l=0.5u
w=320u
ng=80
m=1
as=62p
ad=60.8p
ps=359u
pd=350.4u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 380 -430 380 -450 {lab=out_n}
C {lab_pin.sym} 380 -450 0 1 {name=l44 sig_type=std_logic lab=out_n}
N 380 -370 380 -350 {lab=vss}
C {lab_pin.sym} 380 -350 0 1 {name=l46 sig_type=std_logic lab=vss}
N 340 -400 320 -400 {lab=nbuf}
C {lab_pin.sym} 320 -400 0 0 {name=l48 sig_type=std_logic lab=nbuf}
N 380 -400 460 -400 {lab=vss}
C {lab_pin.sym} 460 -400 0 1 {name=l50 sig_type=std_logic lab=vss}
T {sink, same as M3} 320 -330 0 0 0.25 0.25 {}
