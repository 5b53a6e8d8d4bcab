* Humsteer gain law bench
* ----------------------------------------------------------------------------
* law.sp  Gain against control in both spans at three temperatures
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1

.control
op
let high = v(vcc)
echo "law" > law.txt
compose temps values -20 27 120

let t = 0
while t < 3
  let temp = temps[t]
  option temp = $&temp
  let r = 0
  while r < 2
    let level = high*r
    alter VRANGES dc = $&level
    let k = 0
    while k <= 40
      let vc = 0.2 + k*0.05
      alter VCTRLS dc = $&vc
      ac lin 1 1550e6 1550e6
      let gain = mag(v(xmix.bp) - v(xmix.bn))
      echo "$&temp $&r $&vc $&gain[0]" >> law.txt
      let k = k + 1
    end
    let r = r + 1
  end
  let t = t + 1
end
.endc
.end
