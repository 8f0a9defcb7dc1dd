* cascode_n as signoff extract wrote it with "rc" from the cell built at 2e9a30c, for the finger-count tests
* cascode_n, extracted by Magic
.subckt cascode_n REF OUT CASC VSS
X0 VSS__label1xt10 REF__label2xt5 xo__a_n120_1254t4 VSS__label1xt9 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X1 xo__a_n120_1254t4 REF__label2xt6 VSS__label1xt8 VSS__label1xt7 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 xo__a_n120_1254t3 CASC__label0xt0 OUT__label3xt1 VSS__label1xt5 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 VSS__label1xt15 VSS__label1xt20 VSS__label1xt15 VSS__label1xt21 sg13_hv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=1u pre_layout=0
X4 xr REF__label2xt4 VSS__label1xt10 VSS__label1xt2 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X5 OUT__label3xt1 CASC__label0xt1 xo__a_n120_1254t2 VSS__label1xt4 sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X6 xo__a_n120_1254t3 xo xo__a_n120_1254t3 VSS__label1xt6 sg13_hv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=1u pre_layout=0
X7 VSS__label1xt15 REF__label2xt1 xo__a_n120_1254t5 VSS__label1xt14 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X8 xr__a_828_1254t1 CASC__label0xt2 REF__label2xt0 VSS__label1xt3 sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X9 xo__a_n120_1254t5 REF__label2xt2 VSS__label1xt12 VSS__label1xt13 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X10 xo__a_n120_1254t1 CASC__label0xt4 OUT__label3xt0 VSS__label1xt1 sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X11 REF__label2xt0 CASC__label0xt3 xr__a_828_1254t0 VSS__label1xt2 sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X12 OUT__label3xt0 CASC__label0xt5 xo__a_n120_1254t0 VSS__label1xt0 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X13 VSS__label1xt19 VSS__label1xt17 VSS__label1xt8 VSS__label1xt18 sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=1u pre_layout=0
X14 xo__a_n120_1254t7 xo__a_n120_1254t6 xo__a_n120_1254t0 VSS__label1xt16 sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=1u pre_layout=0
X15 VSS__label1xt12 REF__label2xt3 xr VSS__label1xt3 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
Rw0 REF REF__label2xt0 14.2951
Rw1 REF REF__label2xn0 24.0189
Rw2 REF__label2xn0 REF__label2xt6 4.93784
Rw3 REF__label2xn0 REF__label2xt5 10.4593
Rw4 REF__label2xn0 REF__label2xn2 1.23618
Rw5 REF__label2xn2 REF__label2xt4 4.93784
Rw6 REF__label2xn2 REF__label2xt5 10.4593
Rw7 REF__label2xn2 REF__label2xt3 6.42483
Rw8 REF__label2xn2 REF__label2xt2 7.86345
Rw9 REF__label2xn2 REF__label2xt1 8.79044
Rw10 REF__label2xt2 REF__label2xt3 66.5322
Rw11 REF__label2xt1 REF__label2xt2 35.1127
Rw12 REF__label2xt1 REF__label2xt3 74.3754
Rw13 OUT OUT__label3xt1 15.28
Rw14 OUT OUT__label3xt0 15.2795
Rw15 CASC__label0xt4 CASC__label0xt5 43.0072
Rw16 CASC__label0xn1 CASC__label0xt3 4.93784
Rw17 CASC__label0xn1 CASC__label0xt4 6.52438
Rw18 CASC__label0xn1 CASC__label0xt5 7.29396
Rw19 CASC__label0xn3 CASC__label0xt1 4.93784
Rw20 CASC__label0xn3 CASC__label0xt0 5.51994
Rw21 CASC__label0xn3 CASC__label0xt2 19.9261
Rw22 CASC CASC__label0xn1 0.291881
Rw23 CASC CASC__label0xt2 6.95309
Rw24 CASC CASC__label0xn3 1.17923
Rw25 VSS__label1xn16 VSS__label1xt16 19.82
Rw26 VSS__label1xn16 VSS__label1xt18 10.4673
Rw27 VSS__label1xn16 VSS__label1xt6 17.9535
Rw28 VSS__label1xn16 VSS__label1xt1 21.9485
Rw29 VSS__label1xn16 VSS__label1xt9 15.8626
Rw30 VSS__label1xn16 VSS__label1xt7 13.4079
Rw31 VSS__label1xn16 VSS__label1xt0 21.1513
Rw32 VSS__label1xn16 VSS__label1xt21 22.3363
Rw33 VSS__label1xn16 VSS__label1xt5 15.934
Rw34 VSS__label1xn16 VSS__label1xt14 21.9485
Rw35 VSS__label1xn16 VSS__label1xt4 13.4079
Rw36 VSS__label1xn16 VSS__label1xt13 21.0102
Rw37 VSS__label1xn16 VSS__label1xt3 19.3813
Rw38 VSS__label1xn16 VSS__label1xt2 17.7322
Rw39 VSS__label1xn16 VSS__label1xn26 22.2848
Rw40 VSS__label1xn16 VSS__label1xn31 25.8912
Rw41 VSS__label1xn16 VSS__label1xt19 514.494
Rw42 VSS__label1xn16 VSS__label1xt17 1111.25
Rw43 VSS__label1xn16 VSS__label1xt8 552.941
Rw44 VSS__label1xt6 VSS__label1xt8 1.00751e+14
Rw45 VSS__label1xt21 VSS__label1xt6 1397.76
Rw46 VSS__label1xt21 VSS__label1xt5 3452.69
Rw47 VSS__label1xt14 VSS__label1xt5 1264.17
Rw48 VSS__label1xt14 VSS__label1xt4 3296.84
Rw49 VSS__label1xt13 VSS__label1xt4 1086.05
Rw50 VSS__label1xt13 VSS__label1xt3 228323
Rw51 VSS__label1xt2 VSS__label1xt3 213501
Rw52 VSS__label1xt2 VSS__label1xt9 194444
Rw53 VSS__label1xt1 VSS__label1xt9 1264.17
Rw54 VSS__label1xt1 VSS__label1xt7 3296.84
Rw55 VSS__label1xt0 VSS__label1xt7 1086.05
Rw56 VSS__label1xt0 VSS__label1xt18 3096.46
Rw57 VSS__label1xt16 VSS__label1xt18 860.87
Rw58 VSS VSS__label1xn16 0.612881
Rw59 VSS VSS__label1xn26 152.903
Rw60 VSS VSS__label1xt6 2.3962e+09
Rw61 VSS VSS__label1xn31 175.08
Rw62 VSS VSS__label1xt19 3479.08
Rw63 VSS VSS__label1xt17 7514.45
Rw64 VSS VSS__label1xt8 3739.06
Rw65 VSS__label1xn31 VSS__label1xt10 14.3046
Rw66 VSS__label1xn31 VSS__label1xt12 24.5649
Rw67 VSS__label1xn31 VSS__label1xt8 18.9989
Rw68 VSS__label1xn31 VSS__label1xt17 39.7417
Rw69 VSS__label1xn31 VSS__label1xt19 19.1267
Rw70 VSS__label1xn31 VSS__label1xt15 87.0988
Rw71 VSS__label1xn31 VSS__label1xt20 363.161
Rw72 VSS__label1xn31 VSS__label1xt6 4.71765e+12
Rw73 VSS__label1xn26 VSS__label1xt15 9.31857
Rw74 VSS__label1xn26 VSS__label1xt20 38.8548
Rw75 VSS__label1xn26 VSS__label1xn31 1.67214
Rw76 VSS__label1xn26 VSS__label1xt12 37.394
Rw77 VSS__label1xn26 VSS__label1xt6 9.65908e+09
Rw78 VSS__label1xn26 VSS__label1xt19 6.28117e+07
Rw79 VSS__label1xn26 VSS__label1xt17 1.35667e+08
Rw80 VSS__label1xn26 VSS__label1xt8 6.75054e+07
Rw81 VSS__label1xt12 VSS__label1xt15 1947.78
Rw82 VSS__label1xt12 VSS__label1xt20 8121.33
Rw83 VSS__label1xt15 VSS__label1xt20 16.8985
Rw84 VSS__label1xt17 VSS__label1xt19 32.6948
Rw85 VSS__label1xt17 VSS__label1xt8 32.7426
Rw86 VSS__label1xt17 VSS__label1xt6 2.02482e+14
Rw87 VSS__label1xt19 VSS__label1xt8 18.8525
Rw88 VSS__label1xt19 VSS__label1xt6 9.37462e+13
Rw89 xr__a_828_1254n0 xr__a_828_1254t1 14.5115
Rw90 xr__a_828_1254n0 xr__a_828_1254t0 15.1497
Rw91 xr xr__a_828_1254n0 35.7287
Rw92 xo__a_n120_1254n11 xo__a_n120_1254t3 2.76035
Rw93 xo__a_n120_1254n11 xo__a_n120_1254n8 29.4286
Rw94 xo__a_n120_1254n10 xo__a_n120_1254n11 7.07935
Rw95 xo__a_n120_1254n10 xo__a_n120_1254n8 0.981061
Rw96 xo__a_n120_1254n10 xo__a_n120_1254t5 53.0911
Rw97 xo__a_n120_1254n10 xo__a_n120_1254t4 57.771
Rw98 xo__a_n120_1254n10 xo__a_n120_1254t3 56.1559
Rw99 xo__a_n120_1254n7 xo__a_n120_1254n8 0.917553
Rw100 xo__a_n120_1254n7 xo__a_n120_1254t1 14.3038
Rw101 xo__a_n120_1254n7 xo__a_n120_1254t7 18.4246
Rw102 xo__a_n120_1254n7 xo__a_n120_1254t6 38.3364
Rw103 xo__a_n120_1254n7 xo__a_n120_1254t0 18.3526
Rw104 xo__a_n120_1254n8 xo__a_n120_1254t2 14.3038
Rw105 xo__a_n120_1254t4 xo__a_n120_1254t5 41.6622
Rw106 xo__a_n120_1254t0 xo__a_n120_1254t6 32.6966
Rw107 xo__a_n120_1254t0 xo__a_n120_1254t7 18.8195
Rw108 xo__a_n120_1254t6 xo__a_n120_1254t7 32.6455
Rw109 xo xo__a_n120_1254n11 11.5073
Rw110 xo xo__a_n120_1254n10 234.102
Rw111 xo xo__a_n120_1254t3 114.701
Cw0 CASC__label0xn3 OUT__label3xt0 1.19853e-16
Cw1 CASC__label0xn3 REF__label2xn0 9.4705e-17
Cw2 CASC__label0xn3 VSS 6.3512e-16
Cw3 CASC__label0xn3 xo__a_n120_1254n11 1.7595e-16
Cw4 CASC__label0xn3 xr__a_828_1254n0 9.46975e-17
Cw5 CASC__label0xt1 OUT__label3xt0 1.19853e-16
Cw6 CASC__label0xt1 REF__label2xt1 9.4705e-17
Cw7 CASC__label0xt1 VSS 6.3512e-16
Cw8 CASC__label0xt1 xo__a_n120_1254n8 1.7595e-16
Cw9 CASC__label0xt1 xr__a_828_1254n0 9.46975e-17
Cw10 CASC__label0xt3 OUT__label3xt1 1.19853e-16
Cw11 CASC__label0xt3 REF__label2xt3 9.4705e-17
Cw12 CASC__label0xt3 VSS 6.3512e-16
Cw13 CASC__label0xt3 xo__a_n120_1254t1 1.7595e-16
Cw14 CASC__label0xt3 xr__a_828_1254n0 9.46975e-17
Cw15 CASC__label0xt5 OUT__label3xt1 1.19853e-16
Cw16 CASC__label0xt5 REF__label2xt5 9.4705e-17
Cw17 CASC__label0xt5 VSS 6.3512e-16
Cw18 CASC__label0xt5 xo__a_n120_1254t5 1.7595e-16
Cw19 CASC__label0xt5 xr__a_828_1254t1 9.46975e-17
Cw20 OUT__label3xt0 REF__label2xn0 4.8942e-16
Cw21 OUT__label3xt0 REF__label2xt1 4.8942e-16
Cw22 OUT__label3xt0 VSS 3.9122e-16
Cw23 OUT__label3xt0 xo__a_n120_1254n11 1.51808e-16
Cw24 OUT__label3xt0 xo__a_n120_1254n8 1.51808e-16
Cw25 OUT__label3xt0 xr__a_828_1254n0 1.73e-18
Cw26 OUT__label3xt1 REF__label2xt3 4.8942e-16
Cw27 OUT__label3xt1 REF__label2xt5 4.8942e-16
Cw28 OUT__label3xt1 VSS 3.9122e-16
Cw29 OUT__label3xt1 xo__a_n120_1254t1 1.51808e-16
Cw30 OUT__label3xt1 xo__a_n120_1254t5 1.51808e-16
Cw31 OUT__label3xt1 xr__a_828_1254n0 8.65e-19
Cw32 OUT__label3xt1 xr__a_828_1254t1 8.65e-19
Cw33 REF__label2xn0 VSS 1.18905e-15
Cw34 REF__label2xn0 xo__a_n120_1254n11 2.6378e-16
Cw35 REF__label2xn0 xr__a_828_1254n0 1.59258e-16
Cw36 REF__label2xt1 VSS 1.18905e-15
Cw37 REF__label2xt1 xo__a_n120_1254n8 2.6378e-16
Cw38 REF__label2xt1 xr__a_828_1254n0 1.59258e-16
Cw39 REF__label2xt3 VSS 1.18905e-15
Cw40 REF__label2xt3 xo__a_n120_1254t1 2.6378e-16
Cw41 REF__label2xt3 xr__a_828_1254n0 1.59258e-16
Cw42 REF__label2xt5 VSS 1.18905e-15
Cw43 REF__label2xt5 xo__a_n120_1254t5 2.6378e-16
Cw44 REF__label2xt5 xr__a_828_1254t1 1.59258e-16
Cw45 VSS xo__a_n120_1254n11 7.45865e-16
Cw46 VSS xo__a_n120_1254n8 7.45865e-16
Cw47 VSS xo__a_n120_1254t1 7.45865e-16
Cw48 VSS xo__a_n120_1254t5 7.45865e-16
Cw49 VSS xr__a_828_1254n0 9.28958e-16
Cw50 VSS xr__a_828_1254t1 3.09653e-16
Cw51 xo__a_n120_1254n11 xr__a_828_1254n0 1.637e-15
Cw52 xo__a_n120_1254n8 xr__a_828_1254n0 1.637e-15
Cw53 xo__a_n120_1254t1 xr__a_828_1254n0 1.637e-15
Cw54 xo__a_n120_1254t5 xr__a_828_1254t1 1.637e-15
.ends cascode_n
