* run at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=3.3
.include cells.spice
VDD vdd 0 {vdd}
IREF_MN vdd src_mn 10u
VREF_MN src_mn ref_mn 0
Xmirror_n ref_mn out_mn 0 mirror_n
EOUT_MN hold_mn 0 ref_mn 0 1
VOUT_MN hold_mn out_mn 0
IREF_MP src_mp 0 5u
VREF_MP ref_mp src_mp 0
Xmirror_p ref_mp out_mp vdd mirror_p
EOUT_MP hold_mp 0 ref_mp 0 1
VOUT_MP out_mp hold_mp 0
IREF_MB src_mb 0 4.5u
VREF_MB ref_mb src_mb 0
Xmirror_p_mb3 ref_mb nbb_mb a1_mb a2_mb nbb2_mb vabn_mb vbnc_mb vdd mirror_p_mb3
EOUT_MB hold_mb 0 ref_mb 0 1
VNBB_MB nbb_mb hold_mb 0
VA1_MB a1_mb hold_mb 0
VA2_MB a2_mb hold_mb 0
VNBB2_MB nbb2_mb hold_mb 0
VVABN_MB vabn_mb hold_mb 0
VVBNC_MB vbnc_mb hold_mb 0
IREF_CN12 vdd src_cn12 10u
VREF_CN12 src_cn12 ref_cn12 0
VCASC_CN12 casc_cn12 ref_cn12 0.5
Xcascode_n_1v2 ref_cn12 out_cn12 casc_cn12 0 cascode_n
VLEV_CN12 lev_cn12 0 1.2
VOUT_CN12 lev_cn12 out_cn12 0
IREF_CN27 vdd src_cn27 10u
VREF_CN27 src_cn27 ref_cn27 0
VCASC_CN27 casc_cn27 ref_cn27 0.5
Xcascode_n_2v7 ref_cn27 out_cn27 casc_cn27 0 cascode_n
VLEV_CN27 lev_cn27 0 2.7
VOUT_CN27 lev_cn27 out_cn27 0
IREF_CP12 src_cp12 0 5u
VREF_CP12 ref_cp12 src_cp12 0
VCASC_CP12 ref_cp12 casc_cp12 0.45
Xcascode_p_1v2 ref_cp12 out_cp12 casc_cp12 vdd cascode_p
VLEV_CP12 lev_cp12 0 1.2
VOUT_CP12 out_cp12 lev_cp12 0
IREF_CP27 src_cp27 0 5u
VREF_CP27 ref_cp27 src_cp27 0
VCASC_CP27 ref_cp27 casc_cp27 0.45
Xcascode_p_2v7 ref_cp27 out_cp27 casc_cp27 vdd cascode_p
VLEV_CP27 lev_cp27 0 2.7
VOUT_CP27 out_cp27 lev_cp27 0
IREF_CS12 src_cs12 0 5u
VREF_CS12 ref_cs12 src_cs12 0
VCASC_CS12 ref_cs12 casc_cs12 0.45
Xcascode_p_l065_1v2 ref_cs12 out_cs12 casc_cs12 vdd cascode_p_l065
VLEV_CS12 lev_cs12 0 1.2
VOUT_CS12 out_cs12 lev_cs12 0
IREF_CS27 src_cs27 0 5u
VREF_CS27 ref_cs27 src_cs27 0
VCASC_CS27 ref_cs27 casc_cs27 0.45
Xcascode_p_l065_2v7 ref_cs27 out_cs27 casc_cs27 vdd cascode_p_l065
VLEV_CS27 lev_cs27 0 2.7
VOUT_CS27 out_cs27 lev_cs27 0
IREF_CM12 vdd src_cm12 27.4u
VREF_CM12 src_cm12 ref_cm12 0
VCASC_CM12 casc_cm12 ref_cm12 0.5
Xcascode_n_mn36_1v2 ref_cm12 casc_cm12 out_cm12 b1_cm12 b2_cm12 0 cascode_n_mn36
VLEV_CM12 lev_cm12 0 1.2
VOUT_CM12 lev_cm12 out_cm12 0
IREF_CM27 vdd src_cm27 27.4u
VREF_CM27 src_cm27 ref_cm27 0
VCASC_CM27 casc_cm27 ref_cm27 0.5
Xcascode_n_mn36_2v7 ref_cm27 casc_cm27 out_cm27 b1_cm27 b2_cm27 0 cascode_n_mn36
VLEV_CM27 lev_cm27 0 2.7
VOUT_CM27 lev_cm27 out_cm27 0
.control
op
let worst = 0
let counted = 0
let err_mirror_n = 100 * (i(vout_mn) / (4 * i(vref_mn)) - 1)
if v(ref_mn) > 0 and v(ref_mn) < v(vdd)
echo "err_mirror_n = $&err_mirror_n"
if abs(err_mirror_n) > worst
let worst = abs(err_mirror_n)
end
let counted = counted + 1 + 0 * err_mirror_n
else
echo "mirror_n: REF outside the rails, not measured"
end
let err_mirror_p = 100 * (i(vout_mp) / (1 * i(vref_mp)) - 1)
if v(ref_mp) > 0 and v(ref_mp) < v(vdd)
echo "err_mirror_p = $&err_mirror_p"
if abs(err_mirror_p) > worst
let worst = abs(err_mirror_p)
end
let counted = counted + 1 + 0 * err_mirror_p
else
echo "mirror_p: REF outside the rails, not measured"
end
let err_cascode_n_1v2 = 100 * (i(vout_cn12) / (2 * i(vref_cn12)) - 1)
if v(ref_cn12) > 0 and v(ref_cn12) < v(vdd)
echo "err_cascode_n_1v2 = $&err_cascode_n_1v2"
if abs(err_cascode_n_1v2) > worst
let worst = abs(err_cascode_n_1v2)
end
let counted = counted + 1 + 0 * err_cascode_n_1v2
else
echo "cascode_n_1v2: REF outside the rails, not measured"
end
let err_cascode_n_2v7 = 100 * (i(vout_cn27) / (2 * i(vref_cn27)) - 1)
if v(ref_cn27) > 0 and v(ref_cn27) < v(vdd)
echo "err_cascode_n_2v7 = $&err_cascode_n_2v7"
if abs(err_cascode_n_2v7) > worst
let worst = abs(err_cascode_n_2v7)
end
let counted = counted + 1 + 0 * err_cascode_n_2v7
else
echo "cascode_n_2v7: REF outside the rails, not measured"
end
let err_cascode_p_1v2 = 100 * (i(vout_cp12) / (1 * i(vref_cp12)) - 1)
if v(ref_cp12) > 0 and v(ref_cp12) < v(vdd)
echo "err_cascode_p_1v2 = $&err_cascode_p_1v2"
if abs(err_cascode_p_1v2) > worst
let worst = abs(err_cascode_p_1v2)
end
let counted = counted + 1 + 0 * err_cascode_p_1v2
else
echo "cascode_p_1v2: REF outside the rails, not measured"
end
let err_cascode_p_2v7 = 100 * (i(vout_cp27) / (1 * i(vref_cp27)) - 1)
if v(ref_cp27) > 0 and v(ref_cp27) < v(vdd)
echo "err_cascode_p_2v7 = $&err_cascode_p_2v7"
if abs(err_cascode_p_2v7) > worst
let worst = abs(err_cascode_p_2v7)
end
let counted = counted + 1 + 0 * err_cascode_p_2v7
else
echo "cascode_p_2v7: REF outside the rails, not measured"
end
let err_cascode_p_l065_1v2 = 100 * (i(vout_cs12) / (2 * i(vref_cs12)) - 1)
if v(ref_cs12) > 0 and v(ref_cs12) < v(vdd)
echo "err_cascode_p_l065_1v2 = $&err_cascode_p_l065_1v2"
if abs(err_cascode_p_l065_1v2) > worst
let worst = abs(err_cascode_p_l065_1v2)
end
let counted = counted + 1 + 0 * err_cascode_p_l065_1v2
else
echo "cascode_p_l065_1v2: REF outside the rails, not measured"
end
let err_cascode_p_l065_2v7 = 100 * (i(vout_cs27) / (2 * i(vref_cs27)) - 1)
if v(ref_cs27) > 0 and v(ref_cs27) < v(vdd)
echo "err_cascode_p_l065_2v7 = $&err_cascode_p_l065_2v7"
if abs(err_cascode_p_l065_2v7) > worst
let worst = abs(err_cascode_p_l065_2v7)
end
let counted = counted + 1 + 0 * err_cascode_p_l065_2v7
else
echo "cascode_p_l065_2v7: REF outside the rails, not measured"
end
let err_mirror_p_mb3_nbb = 100 * (i(vnbb_mb) / (1 * i(vref_mb)) - 1)
if v(ref_mb) > 0 and v(ref_mb) < v(vdd)
echo "err_mirror_p_mb3_nbb = $&err_mirror_p_mb3_nbb"
if abs(err_mirror_p_mb3_nbb) > worst
let worst = abs(err_mirror_p_mb3_nbb)
end
let counted = counted + 1 + 0 * err_mirror_p_mb3_nbb
else
echo "mirror_p_mb3_nbb: REF outside the rails, not measured"
end
let err_mirror_p_mb3_a1 = 100 * (i(va1_mb) / (5 * i(vref_mb)) - 1)
if v(ref_mb) > 0 and v(ref_mb) < v(vdd)
echo "err_mirror_p_mb3_a1 = $&err_mirror_p_mb3_a1"
if abs(err_mirror_p_mb3_a1) > worst
let worst = abs(err_mirror_p_mb3_a1)
end
let counted = counted + 1 + 0 * err_mirror_p_mb3_a1
else
echo "mirror_p_mb3_a1: REF outside the rails, not measured"
end
let err_mirror_p_mb3_a2 = 100 * (i(va2_mb) / (5 * i(vref_mb)) - 1)
if v(ref_mb) > 0 and v(ref_mb) < v(vdd)
echo "err_mirror_p_mb3_a2 = $&err_mirror_p_mb3_a2"
if abs(err_mirror_p_mb3_a2) > worst
let worst = abs(err_mirror_p_mb3_a2)
end
let counted = counted + 1 + 0 * err_mirror_p_mb3_a2
else
echo "mirror_p_mb3_a2: REF outside the rails, not measured"
end
let err_mirror_p_mb3_nbb2 = 100 * (i(vnbb2_mb) / (0.4 * i(vref_mb)) - 1)
if v(ref_mb) > 0 and v(ref_mb) < v(vdd)
echo "err_mirror_p_mb3_nbb2 = $&err_mirror_p_mb3_nbb2"
if abs(err_mirror_p_mb3_nbb2) > worst
let worst = abs(err_mirror_p_mb3_nbb2)
end
let counted = counted + 1 + 0 * err_mirror_p_mb3_nbb2
else
echo "mirror_p_mb3_nbb2: REF outside the rails, not measured"
end
let err_mirror_p_mb3_vabn = 100 * (i(vvabn_mb) / (0.4 * i(vref_mb)) - 1)
if v(ref_mb) > 0 and v(ref_mb) < v(vdd)
echo "err_mirror_p_mb3_vabn = $&err_mirror_p_mb3_vabn"
if abs(err_mirror_p_mb3_vabn) > worst
let worst = abs(err_mirror_p_mb3_vabn)
end
let counted = counted + 1 + 0 * err_mirror_p_mb3_vabn
else
echo "mirror_p_mb3_vabn: REF outside the rails, not measured"
end
let err_mirror_p_mb3_vbnc = 100 * (i(vvbnc_mb) / (0.4 * i(vref_mb)) - 1)
if v(ref_mb) > 0 and v(ref_mb) < v(vdd)
echo "err_mirror_p_mb3_vbnc = $&err_mirror_p_mb3_vbnc"
if abs(err_mirror_p_mb3_vbnc) > worst
let worst = abs(err_mirror_p_mb3_vbnc)
end
let counted = counted + 1 + 0 * err_mirror_p_mb3_vbnc
else
echo "mirror_p_mb3_vbnc: REF outside the rails, not measured"
end
let err_cascode_n_mn36_1v2 = 100 * (i(vout_cm12) / (1 * i(vref_cm12)) - 1)
if v(ref_cm12) > 0 and v(ref_cm12) < v(vdd)
echo "err_cascode_n_mn36_1v2 = $&err_cascode_n_mn36_1v2"
if abs(err_cascode_n_mn36_1v2) > worst
let worst = abs(err_cascode_n_mn36_1v2)
end
let counted = counted + 1 + 0 * err_cascode_n_mn36_1v2
else
echo "cascode_n_mn36_1v2: REF outside the rails, not measured"
end
let err_cascode_n_mn36_2v7 = 100 * (i(vout_cm27) / (1 * i(vref_cm27)) - 1)
if v(ref_cm27) > 0 and v(ref_cm27) < v(vdd)
echo "err_cascode_n_mn36_2v7 = $&err_cascode_n_mn36_2v7"
if abs(err_cascode_n_mn36_2v7) > worst
let worst = abs(err_cascode_n_mn36_2v7)
end
let counted = counted + 1 + 0 * err_cascode_n_mn36_2v7
else
echo "cascode_n_mn36_2v7: REF outside the rails, not measured"
end
if counted = 16
echo "error_pct = $&worst"
else
echo "mirror: only $&counted of 16 outputs measured, no figure"
end
.endc
.param vdd=3.3
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
