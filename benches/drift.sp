* Humsteer drift bench
* ----------------------------------------------------------------------------
* drift.sp  Wide-range gain over temperature near mid control
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1

.control
echo "drift" > drift.txt

let t = 0
while t < 6
  let temp = -20 + 28*t
  option temp = $&temp
  let j = 0
  while j < 3
    let vc = 1.0 + 0.2*j
    alter VCTRLS dc = $&vc
    ac lin 3 950e6 2150e6
    let gain = mag(v(xmix.bp) - v(xmix.bn))
    let hz = real(frequency)
    echo "$&temp $&vc $&hz[0] $&gain[0]" >> drift.txt
    echo "$&temp $&vc $&hz[1] $&gain[1]" >> drift.txt
    echo "$&temp $&vc $&hz[2] $&gain[2]" >> drift.txt
    let j = j + 1
  end
  let t = t + 1
end
.endc
.end
