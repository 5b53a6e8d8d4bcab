* Humsteer noise bench
* ----------------------------------------------------------------------------
* noise.sp  Noise figure at maximum gain, 2150 MHz
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1

.control
alter VCTRLS dc = 2.2
noise v(xmix.bp, xmix.bn) VSIG lin 1 2150e6 2150e6

* The 75 ohm source resistor is noiseless, so its 290 K noise is added here
* exactly, whatever the junction temperature of the corner.
setplot noise1
let source = 4*1.380649e-23*290*75
let nf = 10*log10(1 + inoise_spectrum^2/source)
echo "nf_db = $&nf"
.endc
.end
