* Humsteer gain-code bench
* ----------------------------------------------------------------------------
* code.sp  Gain at every code, 1550 MHz, lines held by static sources
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1
.csparam dvddc = {dvdd}
.nodeset v(xdut.xptat.vbn)=0.7

.control
* Control vectors are made before the first analysis, so that they live in
* the constant plot and stay visible from every analysis plot.
let celsius = 0
let code = 0
let k = 0
let line = 0
let g0 = 0
let j = 0
let t = 0
compose temps values (-20) (27) (120)
compose probes values (16) (32) (48)
echo "code" > code.txt

* Only the output is kept: with every node of 73 ac runs kept, ngspice grew
* to 2 GB and three runs side by side were killed.
save v(xmix.bp) v(xmix.bn)

* code mode; code c has lines TH0 to TH(c-1) high
alter VDSEL dc = $&dvddc

* every code at the corner's own temperature, one line more each step
let code = 0
while code < 64
  if code > 0
    let k = code - 1
    alter VTH$&k dc = $&dvddc
  end
  ac lin 1 1550e6 1550e6
  let g0 = mag(v(xmix.bp) - v(xmix.bn))
  echo "$temp $&code $&g0" >> code.txt
  let code = code + 1
end

* codes 16, 32 and 48 over temperature
let t = 0
while t < 3
  let celsius = temps[t]
  option temp = $&celsius
  let j = 0
  while j < 3
    let code = probes[j]
    let k = 0
    while k < 63
      let line = (k lt code)*dvddc
      alter VTH$&k dc = $&line
      let k = k + 1
    end
    ac lin 1 1550e6 1550e6
    let g0 = mag(v(xmix.bp) - v(xmix.bn))
    echo "$&celsius $&code $&g0" >> code.txt
    let j = j + 1
  end
  let t = t + 1
end
.endc
.end
