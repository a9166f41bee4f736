* core, extracted by Magic
.subckt core d_p d_n g_p tail vss
X0 d_p g_p tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 tail g_p d_p vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 d_p g_p tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 tail g_p d_p vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 d_n g_p tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 vss g_p vss vss sg13_lv_pmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.5u pre_layout=0
X6 vss g_p vss vss sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X7 d_p g_p tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X8 d_p d_n cap_cmim l=20u w=20u
C0 d_p vss 2.4e-14
Rfloat0 net_1 0 1e15
.ends core
