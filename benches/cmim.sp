* cmim: ratio of the two matched capacitors of the cap_cmim array, and the single capacitor CMN, extracted with their wiring
* written by hand

* DRIVE
* Each capacitor is measured in its own copy of the array: its top plate driven by 1 V AC, every
* other pin, its own bottom plate among them, at ground. The top plate is driven because it is the
* side that the array leaves to a high-impedance node (the Miller capacitors' first-stage outputs),
* while the bottom plate, Metal5 near the substrate, goes to the driven side. So C_A and C_B are
* the whole capacitance of each top-plate net: the MIM units, and the wiring from the top plate
* to its own bottom plate, to the other capacitor's plates, to the dummies and to the substrate.
* Each is read from the imaginary part of the source's current at 1 MHz, where the top plate's
* wire resistance of a few ohms shifts it by far less than 1 ppm.
VA drive_a 0 dc 0 ac 1
VB drive_b 0 dc 0 ac 1
Xcmim_a drive_a 0 0 0 0 cmim_array
Xcmim_b 0 0 drive_b 0 0 cmim_array

* SINGLE CAPACITOR
* CMN is measured as C_A is: its top plate driven, its bottom plate and VSS at ground. The cell
* below is an open stand-in, used only when the netlist has no cmim_cmn: signoff takes it out when
* the configuration lists the cell, and ngspice keeps the first definition, the netlist's. An open
* CMN prints no figure.
VC drive_c 0 dc 0 ac 1
Xcmim_cmn drive_c 0 0 cmim_cmn
.subckt cmim_cmn TOP BOT VSS
.ends cmim_cmn

.control
ac lin 1 1meg 1meg

let c_cmn = -imag(i(vc)) / (2 * pi * real(frequency))
if c_cmn > 1e-15
  let cmn_pf = 1e12 * c_cmn
  echo "cmn_pf = $&cmn_pf"
else
  echo "cmim: cmim_cmn draws no current, not measured"
end

* RATIO
* The figure is 100 (max / min - 1) of the two capacitances: C_A 1 % above C_B and C_B 1 % above
* C_A both give 1 %. The signed error 100 (C_A / C_B - 1) is printed beside it.
let c_a = -imag(i(va)) / (2 * pi * real(frequency))
let c_b = -imag(i(vb)) / (2 * pi * real(frequency))
if c_a > 1e-15 and c_b > 1e-15
  let c_a_ff = 1e15 * c_a
  let c_b_ff = 1e15 * c_b
  let signed_pct = 100 * (c_a / c_b - 1)
  if c_a > c_b
    let error_pct = 100 * (c_a / c_b - 1)
  else
    let error_pct = 100 * (c_b / c_a - 1)
  end
  echo "c_a_ff = $&c_a_ff"
  echo "c_b_ff = $&c_b_ff"
  echo "ratio_error_signed_pct = $&signed_pct"
  echo "ratio_error_pct = $&error_pct"
else
  echo "cmim: a top plate draws no current, not measured"
end
.endc

.end
