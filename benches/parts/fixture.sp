* ----------------------------------------------------------------------------
* fixture.sp  Chain fixture shared by the benches
* ----------------------------------------------------------------------------
* The deck that includes this supplies VCC (node vcc) and the signal source
* VSIG (node sig), whose open-circuit voltage feeds the 75 ohm below, and one
* control part: controls.sp (static) or controls_ramp.sp (rising with VCC).
.include circuits/humsteer.sp
.include benches/parts/source.sp
.include benches/parts/mixer.sp

* 75 ohm source, noiseless so that the noise bench adds its 290 K noise exactly
RSRC  sig src 75 noisy=0

* amplifier between the balun and the mixer
XSRC  src rfip rfin                                      rfsource
XDUT  vcc 0 rfip rfin rfop rfon vctrl vref range         humsteer
XMIX  rfop rfon mixcc 0 mixb                              mixerload

