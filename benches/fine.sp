* Humsteer fine-span bench
* ----------------------------------------------------------------------------
* fine.sp  Fine-range gain law over 40 control steps
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1

.control
op
let high = v(vcc)
alter VRANGES dc = $&high
echo "fine" > fine.txt

let k = 0
while k <= 40
  let vc = 0.2 + k*0.05
  alter VCTRLS dc = $&vc
  ac lin 1 1550e6 1550e6
  let gain = mag(v(xmix.bp) - v(xmix.bn))
  echo "$&vc $&gain[0]" >> fine.txt
  let k = k + 1
end
.endc
.end
