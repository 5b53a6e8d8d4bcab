* Humsteer start-up bench
* ----------------------------------------------------------------------------
* startup.sp  Bias settling after 1 us and 50 us supply ramps
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
VCC  vcc 0 pwl(0 0 1u {vdd})
VSIG sig 0 dc 0

.control
set filetype=ascii

* working point
op
let supply = -i(VCC)
let ptat = PTAT_PROBE
let reference = REF_PROBE
echo "working" > working.txt
echo "$&supply $&ptat $&reference" >> working.txt

* 1 us ramp
tran 10n 25u uic
let supply = -i(VCC)
let ptat = PTAT_PROBE
let reference = REF_PROBE
write start0.raw v(vcc) supply ptat reference

* 50 us ramp
let high = v(vcc)[length(v(vcc)) - 1]
alter @VCC[pwl] = [ 0 0 50u $&high ]
tran 50n 75u uic
let supply = -i(VCC)
let ptat = PTAT_PROBE
let reference = REF_PROBE
write start1.raw v(vcc) supply ptat reference
.endc
.end
