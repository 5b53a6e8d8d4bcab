* Humsteer headroom bench
* ----------------------------------------------------------------------------
* headroom.sp  Operating points for the device voltage scan, both modes
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0
.csparam vddc={vdd}
.csparam dvddc={dvdd}

.control
set filetype=ascii
* Control vectors are made before the first analysis, so that they live in
* the constant plot and stay visible from every analysis plot.
let k = 0
let vc = 0
let level = 0
let line = 0
let j = 0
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

* code mode at code 63 (every line high), then at code 0, VCTRL 1.2 V
alter VCTRLS dc = 1.2
alter VRANGES dc = 0
alter VDSEL dc = $&dvddc
while k < 8
  let line = dvddc*(k eq 6)
  let j = 0
  while j < 63
    alter VTH$&j dc = $&line
    let j = j + 1
  end
  op
  set index = "$&k"
  write head{$index}.raw all
  echo "$&k 1.2 0" >> states.txt
  let k = k + 1
end
.endc
.end
