* Humsteer gain law bench
* ----------------------------------------------------------------------------
* law.sp  Gain against control in both spans at three temperatures
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1
.csparam vddc={vdd}

* A first guess for the PTAT core's diode bank. Without it the gmin
* continuation of single operating points lost the running state at -20 C
* and at 120 C, although the supply ramp of the start-up bench settles there.
.nodeset v(xdut.xptat.vbn)=0.7

.control
* Control vectors are made before the first analysis, so that they live in
* the constant plot and stay visible from every analysis plot.
compose temps values (-20) (27) (120)
let t = 0
let r = 0
let k = 0
let celsius = 0
let level = 0
let vc = 0
let g0 = 0
echo "law" > law.txt

while t < 3
  let celsius = temps[t]
  option temp = $&celsius
  let r = 0
  while r < 2
    let level = vddc*r
    alter VRANGES dc = $&level
    let k = 0
    while k <= 40
      let vc = 0.2 + k*0.05
      alter VCTRLS dc = $&vc
      ac lin 1 1550e6 1550e6
      let g0 = mag(v(xmix.bp) - v(xmix.bn))
      echo "$&celsius $&r $&vc $&g0" >> law.txt
      let k = k + 1
    end
    let r = r + 1
  end
  let t = t + 1
end
.endc
.end
