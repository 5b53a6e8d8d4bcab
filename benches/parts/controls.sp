* ----------------------------------------------------------------------------
* controls.sp  Static control inputs and mixer bias
* ----------------------------------------------------------------------------
* VREF, VCTRL and RANGE come through real source resistances. Decks change
* VCTRL and RANGE with alter on VCTRLS and VRANGES.
VREFS   vref_s   0 1.2
RREFS   vref_s   vref 100
VCTRLS  vctrl_s  0 1.2
RCTRLS  vctrl_s  vctrl 1k
VRANGES range_s  0 0
RRANGES range_s  range 1k

.include benches/parts/lines.sp

* the mixer's own supply and input bias, kept off the amplifier's supply current
VMIXCC  mixcc    0 {vdd}
VMIXB   mixb     0 1.3
