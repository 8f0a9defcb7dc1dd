* mirror: output-current error of the plain and cascode mirrors against their drawn ratio
* written by hand

* SUPPLY
VDD vdd 0 {vdd}

* CURRENTS
* Each reference and output current is read through a 0 V source turned so that the meant direction
* reads positive, and the ratio is taken of the signed currents: one current the wrong way round gives an
* error beyond -100 %. A reference fed the wrong way drives REF outside the rails, which the checks catch.
* The NMOS mirrors take 10 uA. The PMOS mirrors give 5 uA: at the 2.7 V output level the PMOS cascode
* has 0.6 V across its two devices, which at 10 uA and ss 125 C leaves them 30 mV or less above saturation.
* The amplifier's own mirrors, mirror_p_mb3 and cascode_n_mn36, run at their currents in laven_opamp.

* MIRROR_N, 1:4, output held at the reference's drain voltage
IREF_MN vdd src_mn 10u
VREF_MN src_mn ref_mn 0
Xmirror_n ref_mn out_mn 0 mirror_n
EOUT_MN hold_mn 0 ref_mn 0 1
VOUT_MN hold_mn out_mn 0

* MIRROR_P, 1:1, output held at the reference's drain voltage
IREF_MP src_mp 0 5u
VREF_MP ref_mp src_mp 0
Xmirror_p ref_mp out_mp vdd mirror_p
EOUT_MP hold_mp 0 ref_mp 0 1
VOUT_MP out_mp hold_mp 0

* MIRROR_P_MB3, MB3 of 5 units into NBB 5, A1 25, A2 25, NBB2 2, VABN 2 and VBNC 2 units, every output
* held at the reference's drain voltage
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

* CASCODE BIAS
* CASC follows REF, the bottom gates, by a fixed step, so the bottom drains sit at the step less the
* cascodes' extra Vgs from body effect, whatever the corner does to Vgs: 0.5 V above REF for NMOS,
* 0.45 V below it for PMOS. On kit devices of these sizes, every device then keeps its Vds at least
* 80 mV above the model's saturation voltage at tt, ss 125 C and ff -40 C, at both output levels.

* CASCODE_N, 1:2, output at 1.2 V and at 2.7 V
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

* CASCODE_P, 1:1, output at 1.2 V and at 2.7 V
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

* CASCODE_P_L065, 1:2 at L = 0.65 um, output at 1.2 V and at 2.7 V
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

* CASCODE_N_MN36, MN3 and MN4 under MN5 and MN6, 1:1, output at 1.2 V and at 2.7 V, B1 and B2 left open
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

* ERRORS, each counted only where its reference sits inside the rails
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

.end
