* Humsteer gain law bench
* ----------------------------------------------------------------------------
* law.sp  Gain against control in both spans at 1550 MHz
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1
.param law_step = 0.05
.csparam vddc = {vdd}
.csparam law_step = {law_step}

* A first guess for the PTAT core's diode bank. Without it the gmin
* continuation of single operating points lost the running state at -20 C
* and at 120 C, although the supply ramp of the start-up bench settles there.
.nodeset v(xdut.xptat.vbn)=0.7

.control
* Control vectors are made before the first analysis, so that they live in
* the constant plot and stay visible from every analysis plot.
let r = 0
let level = 0
let vc = 0
let g0 = 0
echo "law" > law.txt

* both spans, VCTRL from 0.2 to 2.2 V
while r < 2
  let level = vddc*r
  alter VRANGES dc = $&level
  let vc = 0.2
  while vc < 2.2 + law_step/2
    alter VCTRLS dc = $&vc
    ac lin 1 1550e6 1550e6
    let g0 = mag(v(xmix.bp) - v(xmix.bn))
    echo "$temp $&r $&vc $&g0" >> law.txt
    let vc = vc + law_step
  end
  let r = r + 1
end
.endc
.end
