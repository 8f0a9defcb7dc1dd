* pair_n as signoff extract wrote it with "rc" from the cell built at 849c0a3, for the balance tests
* pair_n, extracted by Magic
.subckt pair_n INP INN DA DB TAIL VSS
X0 DB__label1xt1 INN__label4xt3 TAIL__label2xt3 VSS__label5xt0 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X1 TAIL__label2xt3 INP__label3xt3 DA__label0xt1 VSS__label5xt6 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 TAIL__label2xt0 INN__label4xt0 DB__label1xt0 VSS__label5xt3 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 TAIL__label2xt2 INN__label4xt2 DB__label1xt1 VSS__label5xt1 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X4 DA__label0xt4 DA__label0xt3 DA__label0xt4 VSS__label5xt5 sg13_hv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=1u pre_layout=0
X5 DB__label1xt0 INN__label4xt1 TAIL__label2xt1 VSS__label5xt2 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X6 DA__label0xt4 INP__label3xt0 TAIL__label2xt0 VSS__label5xt9 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X7 TAIL__label2xt1 INP__label3xt1 DA__label0xt5 VSS__label5xt8 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X8 DA__label0xt2 DA__label0xt0 DA__label0xt1 VSS__label5xt4 sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=1u pre_layout=0
X9 DA__label0xt5 INP__label3xt2 TAIL__label2xt2 VSS__label5xt7 sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
Rw0 DB DB__label1xt0 15.141
Rw1 DB DB__label1xt1 15.1406
Rw2 TAIL TAIL__label2xn0 0.320079
Rw3 TAIL TAIL__label2xn1 0.320079
Rw4 TAIL__label2xn0 TAIL__label2xt2 14.4381
Rw5 TAIL__label2xn0 TAIL__label2xt3 15.0769
Rw6 TAIL__label2xn1 TAIL__label2xt0 15.0773
Rw7 TAIL__label2xn1 TAIL__label2xt1 14.4381
Rw8 INN__label4xt2 INN__label4xt3 41.5745
Rw9 INN__label4xt0 INN__label4xt1 41.5889
Rw10 INN INN__label4xt3 7.37613
Rw11 INN INN__label4xt2 6.5975
Rw12 INN INN__label4xt1 6.5968
Rw13 INN INN__label4xt0 7.37581
Rw14 INP__label3xt2 INP__label3xt3 124.768
Rw15 INP__label3xn1 INP__label3xt1 4.93784
Rw16 INP__label3xn1 INP__label3xt0 6.68764
Rw17 INP INP__label3xn1 0.292223
Rw18 INP INP__label3xt2 5.44522
Rw19 INP INP__label3xt3 7.37519
Rw20 DA DA__label0xt5 14.2955
Rw21 DA DA__label0xn1 6.31898
Rw22 DA DA__label0xt1 164.248
Rw23 DA DA__label0xt0 625.678
Rw24 DA DA__label0xn6 6.31898
Rw25 DA DA__label0xt4 164.248
Rw26 DA DA__label0xt3 625.678
Rw27 DA__label0xn6 DA__label0xt4 2.68963
Rw28 DA__label0xn6 DA__label0xt3 10.2466
Rw29 DA__label0xt3 DA__label0xt4 271.209
Rw30 DA__label0xn1 DA__label0xt2 5.05495
Rw31 DA__label0xn1 DA__label0xt0 10.2466
Rw32 DA__label0xn1 DA__label0xt1 5.74805
Rw33 DA__label0xt0 DA__label0xt1 271.209
Rw34 VSS__label5xt5 VSS__label5xt9 1.34603e+06
Rw35 VSS__label5xn10 VSS__label5xt4 28.7259
Rw36 VSS__label5xn10 VSS__label5xt6 25.3334
Rw37 VSS__label5xn10 VSS__label5xt5 28.7239
Rw38 VSS__label5xn10 VSS__label5xt9 25.3328
Rw39 VSS__label5xn10 VSS__label5xt3 21.1874
Rw40 VSS__label5xn10 VSS__label5xt2 16.2884
Rw41 VSS__label5xn10 VSS__label5xt8 10.6365
Rw42 VSS__label5xn10 VSS__label5xt7 10.6383
Rw43 VSS__label5xn10 VSS__label5xt1 16.289
Rw44 VSS__label5xn10 VSS__label5xt0 21.1879
Rw45 VSS__label5xt7 VSS__label5xt8 97246.9
Rw46 VSS VSS__label5xn10 0.608096
Rw47 VSS VSS__label5xt5 5.7005e+09
Rw48 VSS__label5xt1 VSS__label5xt7 815980
Rw49 VSS__label5xt0 VSS__label5xt1 1.06525e+06
Rw50 VSS__label5xt0 VSS__label5xt6 1.27891e+06
Rw51 VSS__label5xt4 VSS__label5xt6 1.11229e+06
Rw52 VSS__label5xt2 VSS__label5xt3 984137
Rw53 VSS__label5xt2 VSS__label5xt8 753839
Rw54 VSS__label5xt3 VSS__label5xt9 1.18153e+06
Cw0 DA__label0xn1 DB__label1xt0 5.60048e-16
Cw1 DA__label0xn1 INN__label4xt0 1.5595e-17
Cw2 DA__label0xn1 INP__label3xn1 1.2225e-16
Cw3 DA__label0xn1 TAIL__label2xn0 1.88345e-16
Cw4 DA__label0xn1 VSS 4.77743e-16
Cw5 DA__label0xn6 DB__label1xt0 5.60048e-16
Cw6 DA__label0xn6 INN__label4xt1 1.5595e-17
Cw7 DA__label0xn6 INP__label3xt0 1.2225e-16
Cw8 DA__label0xn6 TAIL__label2xn1 1.88345e-16
Cw9 DA__label0xn6 VSS 4.77743e-16
Cw10 DA__label0xt1 DB__label1xt1 5.60048e-16
Cw11 DA__label0xt1 INN__label4xt2 1.5595e-17
Cw12 DA__label0xt1 INP__label3xt2 1.2225e-16
Cw13 DA__label0xt1 TAIL__label2xt1 1.88345e-16
Cw14 DA__label0xt1 VSS 4.77743e-16
Cw15 DA__label0xt4 DB__label1xt1 5.60048e-16
Cw16 DA__label0xt4 INN__label4xt3 1.5595e-17
Cw17 DA__label0xt4 INP__label3xt3 1.2225e-16
Cw18 DA__label0xt4 TAIL__label2xt3 1.88345e-16
Cw19 DA__label0xt4 VSS 4.77743e-16
Cw20 DB__label1xt0 INN__label4xt0 8.43275e-17
Cw21 DB__label1xt0 INN__label4xt1 8.43275e-17
Cw22 DB__label1xt0 INP__label3xn1 3.75125e-17
Cw23 DB__label1xt0 INP__label3xt0 3.75125e-17
Cw24 DB__label1xt0 TAIL__label2xn0 1.37223e-16
Cw25 DB__label1xt0 TAIL__label2xn1 1.37223e-16
Cw26 DB__label1xt0 VSS 4.16655e-16
Cw27 DB__label1xt1 INN__label4xt2 8.43275e-17
Cw28 DB__label1xt1 INN__label4xt3 8.43275e-17
Cw29 DB__label1xt1 INP__label3xt2 3.75125e-17
Cw30 DB__label1xt1 INP__label3xt3 3.75125e-17
Cw31 DB__label1xt1 TAIL__label2xt1 1.37223e-16
Cw32 DB__label1xt1 TAIL__label2xt3 1.37223e-16
Cw33 DB__label1xt1 VSS 4.16655e-16
Cw34 INN__label4xt0 INP__label3xn1 5.33998e-16
Cw35 INN__label4xt0 TAIL__label2xn0 1.29725e-16
Cw36 INN__label4xt0 VSS 5.03108e-16
Cw37 INN__label4xt1 INP__label3xt0 5.33998e-16
Cw38 INN__label4xt1 TAIL__label2xn1 1.29725e-16
Cw39 INN__label4xt1 VSS 5.03108e-16
Cw40 INN__label4xt2 INP__label3xt2 5.33998e-16
Cw41 INN__label4xt2 TAIL__label2xt1 1.29725e-16
Cw42 INN__label4xt2 VSS 5.03108e-16
Cw43 INN__label4xt3 INP__label3xt3 5.33998e-16
Cw44 INN__label4xt3 TAIL__label2xt3 1.29725e-16
Cw45 INN__label4xt3 VSS 5.03108e-16
Cw46 INP__label3xn1 TAIL__label2xn0 1.97463e-16
Cw47 INP__label3xn1 VSS 4.17125e-16
Cw48 INP__label3xt0 TAIL__label2xn1 1.97463e-16
Cw49 INP__label3xt0 VSS 4.17125e-16
Cw50 INP__label3xt2 TAIL__label2xt1 1.97463e-16
Cw51 INP__label3xt2 VSS 4.17125e-16
Cw52 INP__label3xt3 TAIL__label2xt3 1.97463e-16
Cw53 INP__label3xt3 VSS 4.17125e-16
Cw54 TAIL__label2xn0 VSS 2.4296e-16
Cw55 TAIL__label2xn1 VSS 2.4296e-16
Cw56 TAIL__label2xt1 VSS 2.4296e-16
Cw57 TAIL__label2xt3 VSS 2.4296e-16
.ends pair_n
