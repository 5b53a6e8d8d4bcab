* ----------------------------------------------------------------------------
* fixture.sp  Chain fixture shared by the benches
* ----------------------------------------------------------------------------
* The deck that includes this supplies VCC (node vcc) and the signal source
* VSIG (node sig), whose open-circuit voltage feeds the 75 ohm below.
.include circuits/humsteer.sp
.include benches/parts/source.sp
.include benches/parts/mixer.sp

* control inputs
VREFS   vref_s   0 1.2
RREFS   vref_s   vref 100
VCTRLS  vctrl_s  0 1.2
RCTRLS  vctrl_s  vctrl 1k
VRANGES range_s  0 0
RRANGES range_s  range 1k

* 75 ohm source, noiseless so that the noise bench adds its 290 K noise exactly
RSRC  sig src 75 noisy=0

* amplifier between the balun and the mixer
XSRC  src rfip rfin                                      rfsource
XDUT  vcc 0 rfip rfin rfop rfon vctrl vref range         humsteer
XMIX  rfop rfon vcc 0                                    mixerload

