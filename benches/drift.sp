* Humsteer drift bench
* ----------------------------------------------------------------------------
* drift.sp  Wide-range gain over temperature near mid control
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1
* VCTRL 1.0, 1.2 and 1.4 V at a corner. The drift bench command sets 1.2 V
* alone at a mismatch sample, where the only row read is the mid-control spread.
.param drift_controls = 3
.csparam ncontrols = {drift_controls}

* A first guess for the PTAT core's diode bank, its running value near 27 C,
* as in the code, law and ramp decks. It only steers the gmin stepping, which
* solves each point from scratch: 0.63 V (VBN at 92 C) lost the point at
* 92 C and VCTRL 1.4 V at slow_hot and slow_cold once the core's start-up
* kick was widened. 0.66, 0.68 and 0.70 V each solved all 18 points on the
* ss, tt and ff headers, and 0.70 V the mid-control points of ten tt
* samples (Humsteer design notes, section 2.30).
.nodeset v(xdut.xptat.vbn)=0.7

.control
* Control vectors are made before the first analysis, so that they live in
* the constant plot and stay visible from every analysis plot.
let t = 0
let j = 0
let celsius = 0
let vc = 0
let f0 = 0
let g0 = 0
echo "drift" > drift.txt

* six temperatures from -20 to 120 C, three controls, three frequencies
while t < 6
  let celsius = -20 + 28*t
  option temp = $&celsius
  let j = (3 - ncontrols)/2
  while j < (3 + ncontrols)/2
    let vc = 1.0 + 0.2*j
    alter VCTRLS dc = $&vc
    ac lin 3 950e6 2150e6
    let f0 = real(frequency[0])
    let g0 = mag(v(xmix.bp)[0] - v(xmix.bn)[0])
    echo "$&celsius $&vc $&f0 $&g0" >> drift.txt
    let f0 = real(frequency[1])
    let g0 = mag(v(xmix.bp)[1] - v(xmix.bn)[1])
    echo "$&celsius $&vc $&f0 $&g0" >> drift.txt
    let f0 = real(frequency[2])
    let g0 = mag(v(xmix.bp)[2] - v(xmix.bn)[2])
    echo "$&celsius $&vc $&f0 $&g0" >> drift.txt
    let j = j + 1
  end
  let t = t + 1
end
.endc
.end
