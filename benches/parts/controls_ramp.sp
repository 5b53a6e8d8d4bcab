* ----------------------------------------------------------------------------
* controls_ramp.sp  Control inputs and mixer bias that rise with the supply
* ----------------------------------------------------------------------------
* For the supply-ramp benches the reference, the control voltage and the
* mixer bias come up with VCC over the same ramp, as they do on a board whose
* references hang from the same supply. They are complete when VCC crosses
* 90%, from where the start-up time is counted, so that time is the chip's
* own. With VREF held at 1.2 V into an
* unpowered chip, the operating point at VCC = 0 failed at -20 C (see the
* design notes). Each source's dc value is the settled one, for the separate
* operating point. ngspice also takes a transient's first operating point
* from the dc values, so decks set them to 0 V before a ramp and set the
* ramps with alter on [pwl].
VREFS   vref_s   0 dc 1.2 pwl(0 0 0.9u 1.2)
RREFS   vref_s   vref 100
VCTRLS  vctrl_s  0 dc 1.2 pwl(0 0 0.9u 1.2)
RCTRLS  vctrl_s  vctrl 1k
VRANGES range_s  0 0
RRANGES range_s  range 1k

.include benches/parts/lines_ramp.sp

* the mixer's own supply and input bias, kept off the amplifier's supply current
VMIXCC  mixcc    0 dc {vdd} pwl(0 0 0.9u {vdd})
VMIXB   mixb     0 dc 1.3 pwl(0 0 0.9u 1.3)
