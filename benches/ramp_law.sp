* Humsteer gain-code ramp bench, static law
* ----------------------------------------------------------------------------
* ramp_law.sp  Gain against steering voltage in the VCTRL mode, 1550 MHz
* ----------------------------------------------------------------------------
* The ramp bench reads the gain that a steering voltage gives from this law,
* taken over the controls that its codes pass (0.75 to 1.15 V of VCTRL).
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1
.nodeset v(xdut.xptat.vbn)=0.7

.control
* Control vectors are made before the first analysis, so that they live in
* the constant plot and stay visible from every analysis plot.
let vt = boltz*($temp + 273.15)/echarge
let vc = 0
let g0 = 0
let k = 0
let a = 0
let b = 0

* steering voltage in VT from a dc sweep
dc VCTRLS 0.75 1.15 0.05
let vs = (v(xdut.vfp) - v(xdut.vfn))/vt
let sweep = v(vctrl_s)
echo "steer" > ramp_steer.txt
while k < length(vs)
  let a = sweep[k]
  let b = vs[k]
  echo "$&a $&b" >> ramp_steer.txt
  let k = k + 1
end

* gain from one ac point at each control, keeping the output alone
echo "law" > ramp_law.txt
save v(xmix.bp) v(xmix.bn)
let vc = 0.75
while vc < 1.175
  alter VCTRLS dc = $&vc
  ac lin 1 1550e6 1550e6
  let g0 = mag(v(xmix.bp) - v(xmix.bn))
  echo "$&vc $&g0" >> ramp_law.txt
  let vc = vc + 0.05
end
.endc
.end
