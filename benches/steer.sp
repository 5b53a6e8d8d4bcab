* Humsteer steering-law bench
* ----------------------------------------------------------------------------
* steer.sp  Steering input in units of VT at both temperature ends
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0

.control
* Control vectors are made before the first analysis, so that they live in
* the constant plot and stay visible from every analysis plot.
compose temps values (-20) (120)
compose controls values (1.0) (1.4)
let t = 0
let j = 0
let celsius = 0
let vc = 0
let units = 0
echo "steer" > steer.txt

while t < 2
  let celsius = temps[t]
  option temp = $&celsius
  let j = 0
  while j < 2
    let vc = controls[j]
    alter VCTRLS dc = $&vc
    op
    let units = (v(xdut.vfp) - v(xdut.vfn)) / (boltz*(celsius + 273.15)/echarge)
    echo "$&celsius $&vc $&units" >> steer.txt
    let j = j + 1
  end
  let t = t + 1
end
.endc
.end
