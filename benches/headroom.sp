* Humsteer headroom bench
* ----------------------------------------------------------------------------
* headroom.sp  Operating points for the device voltage scan
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0

.control
set filetype=ascii
op
let high = v(vcc)
echo "states" > states.txt

let k = 0
while k < 6
  let vc = 0.2 + 1.0*(k % 3)
  let level = high*floor(k/3)
  alter VCTRLS dc = $&vc
  alter VRANGES dc = $&level
  op
  set index = "$&k"
  write head{$index}.raw all
  echo "$&k $&vc $&level" >> states.txt
  let k = k + 1
end
.endc
.end
