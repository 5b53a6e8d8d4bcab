* Humsteer noise budget bench
* ----------------------------------------------------------------------------
* noise_budget.sp  Device noise contributions at maximum gain, 2150 MHz
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1

.control
set filetype=ascii
alter VCTRLS dc = 2.2
noise v(xmix.bp, xmix.bn) VSIG lin 1 2150e6 2150e6 1
setplot noise1
write budget.raw
.endc
.end
