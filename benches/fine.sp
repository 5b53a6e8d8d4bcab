* Humsteer fine-span bench
* ----------------------------------------------------------------------------
* fine.sp  Fine-range gain law over 40 control steps
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1
.csparam vddc={vdd}
* 40 equal control steps at a corner. The fine bench command sets 1 step at a
* mismatch sample, where the only row read is the span between the two ends.
.param fine_steps = 40
.csparam steps = {fine_steps}

.control
* Control vectors are made before the first analysis, so that they live in
* the constant plot and stay visible from every analysis plot.
let k = 0
let vc = 0
let g0 = 0
alter VRANGES dc = $&vddc
echo "fine" > fine.txt

while k <= steps
  let vc = 0.2 + k*(2.0/steps)
  alter VCTRLS dc = $&vc
  ac lin 1 1550e6 1550e6
  let g0 = mag(v(xmix.bp) - v(xmix.bn))
  echo "$&vc $&g0" >> fine.txt
  let k = k + 1
end
.endc
.end
