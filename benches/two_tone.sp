* Humsteer two-tone bench
* ----------------------------------------------------------------------------
* two_tone.sp  Two-tone IIP3 at minimum gain, 959 and 961 MHz
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC   vcc  0   {vdd}
VSIG  sig  mid dc 0 sin(0 0.01 959e6)
VSIG2 mid  0   dc 0 sin(0 0.01 961e6)
* each tone at the level of the model's two-tone record
.param tone_dbm = -20
.param settle_ns = 20
.param step_ps = 10
.csparam tone_dbm = {tone_dbm}
.csparam settle_ns = {settle_ns}
.csparam step_ps = {step_ps}

.control
set filetype=ascii
alter VCTRLS dc = 0.2
alter VRANGES dc = 0
echo "tone" > tone.txt
echo "$&tone_dbm" >> tone.txt

* Open-circuit amplitude of each tone for an available power P into 75 ohm:
* 2 sqrt(2 75 P). The record is 1 us after the settling time, so that both
* tones and their products at 957 and 963 MHz fall on 1 MHz bins.
let amplitude = 2*sqrt(2*75*1e-3*10^(tone_dbm/10))
alter @VSIG[sin] = [ 0 $&amplitude 959e6 ]
alter @VSIG2[sin] = [ 0 $&amplitude 961e6 ]
let start = settle_ns*1e-9
let stop = start + 1e-6
let step = step_ps*1e-12

* The step is held at step_ps, and linearize puts the output on that grid
* from start to stop (both ends), so the post reads exact bins.
tran $&step $&stop $&start $&step
let vout = v(xmix.bp) - v(xmix.bn)
linearize vout
write two_tone.raw vout
.endc
.end
