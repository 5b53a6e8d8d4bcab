* Humsteer headroom bench
* ----------------------------------------------------------------------------
* headroom.sp  Operating points for the device voltage scan
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0
.csparam vddc={vdd}

.control
set filetype=ascii
* Control vectors are made before the first analysis, so that they live in
* the constant plot and stay visible from every analysis plot.
let k = 0
let vc = 0
let level = 0
echo "states" > states.txt

* VCTRL 0.2, 1.2 and 2.2 V, RANGE low (wide) then high (fine)
while k < 6
  let vc = 0.2 + 1.0*(k % 3)
  let level = vddc*floor(k/3)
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
