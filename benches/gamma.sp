* gamma: channel thermal noise of an extracted grid device at four overdrives, and the same arithmetic on a 10 kOhm resistor
* written by hand; benches/gamma_post.py reads the spectra and figures it leaves and prints the gamma figures

* DEVICE, drain held by a 0 V source and read through a CCVS
VG g 0 dc 0 ac 1
VD dd 0 1.65
VSENSE dd d 0
HSENSE sense 0 VSENSE 1
Xdut d g 0 0 grid_n07

* KIT DEVICE OF THE SAME SIZE, for the card's velocity saturation at this corner
XREF refd g 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
VREFD refd 0 1.65

* RESISTOR IN PLACE OF THE DEVICE
VR rd 0 dc 1.65 ac 1
VRSENSE rd r 0
HRSENSE rsense 0 VRSENSE 1
R1 r 0 10k

.control
set filetype=ascii

* THRESHOLD, extrapolated from the peak transconductance at 50 mV
alter VD dc = 0.05
dc VG 0 2 0.005
let id = i(VSENSE)
let gm = deriv(id)
let peak = vecmax(gm)
let k = 0
while gm[k] < peak
  let k = k + 1
end
let vt = v(g)[k] - id[k] / gm[k] - 0.025
echo "vt = $&vt"
set vt = "$&vt"

* OVERDRIVES, each .noise leaving its spectra in the plot before its totals
foreach overdrive 100 200 300 500
  let gate = $vt + $overdrive / 1000
  alter VG dc = $&gate
  alter VD dc = 1.65
  op
  let drain = i(VSENSE)
  let thesat = @n.xref.nsg13_hv_nmos[lp_thesat]
  echo "id_ov$overdrive = $&drain"
  echo "thesat = $&thesat"
  noise v(sense) VG dec 10 1k 10G 1
  setplot previous
  write noise_ov{$overdrive}.raw all
  alter VD dc = 0.005
  op
  let plus = i(VSENSE)
  set plus = "$&plus"
  alter VD dc = -0.005
  op
  let gdo = ($plus - i(VSENSE)) / 0.01
  echo "gdo_ov$overdrive = $&gdo"
end

* RESISTOR
noise v(rsense) VR dec 10 1k 10G 1
setplot previous
write noise_resistor.raw all
alter VR dc = 0.005
op
let plus = i(VRSENSE)
set plus = "$&plus"
alter VR dc = -0.005
op
let gdo = ($plus - i(VRSENSE)) / 0.01
echo "gdo_resistor = $&gdo"
.endc

.end
