* Humsteer gain bench
* ----------------------------------------------------------------------------
* gain.sp  Gain over the band at both control ends
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1

.control
set filetype=ascii

alter VCTRLS dc = 2.2
ac lin 13 950e6 2150e6
let vout = v(xmix.bp) - v(xmix.bn)
write gain_max.raw vout

alter VCTRLS dc = 0.2
ac lin 13 950e6 2150e6
let vout = v(xmix.bp) - v(xmix.bn)
write gain_min.raw vout
.endc
.end
