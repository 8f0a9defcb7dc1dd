* rppd: ratio of the two matched resistors of the rppd segment array, and the single resistor RS
* written by hand

* DRIVE
* RA and RB see the same 1 V, from RA1 and RB1 down to RA2 and RB2, which sit on VSS with the
* substrate, so that both bodies see the same voltages. Each current is read through a 0 V source
* and R_A / R_B is I_B / I_A. 1 V gives about 60 uA on 16 kOhm, far below the 0.6 mA that
* IMRPPD allows a 0.5 um segment.
VDRIVE drive 0 1
VA drive ra1 0
VB drive rb1 0
Xrppd_array ra1 0 rb1 0 0 rppd_array

* SINGLE RESISTOR
* RS sees 1 V of its own from R1 down to R2 and VSS, read through VS. The cell below is an open
* stand-in, used only when the netlist has no rppd_rs: signoff takes it out when the configuration
* lists the cell, and ngspice keeps the first definition, the netlist's. An open RS prints no figure.
VDRIVE_S drive_s 0 1
VS drive_s rs1 0
Xrppd_rs rs1 0 0 rppd_rs
.subckt rppd_rs R1 R2 VSS
.ends rppd_rs

.control
op

let current_s = i(vs)
if current_s > 1e-9
  let rs_kohm = v(drive_s) / current_s / 1000
  echo "rs_kohm = $&rs_kohm"
else
  echo "rppd: rppd_rs draws no current, not measured"
end

* RATIO
* The figure is 100 (max / min - 1) of the two resistances: R_A 1 % above R_B and R_B 1 % above
* R_A both give 1 %. The signed error 100 (R_A / R_B - 1) is printed beside it.
let current_a = i(va)
let current_b = i(vb)
if current_a > 1e-9 and current_b > 1e-9
  let r_a = v(drive) / current_a
  let r_b = v(drive) / current_b
  let signed_pct = 100 * (r_a / r_b - 1)
  if r_a > r_b
    let error_pct = 100 * (r_a / r_b - 1)
  else
    let error_pct = 100 * (r_b / r_a - 1)
  end
  echo "r_a_ohm = $&r_a"
  echo "r_b_ohm = $&r_b"
  echo "ratio_error_signed_pct = $&signed_pct"
  echo "ratio_error_pct = $&error_pct"
else
  echo "rppd: a resistor draws no current, not measured"
end
.endc

.end
