* Humsteer input-stage gain bench
* ----------------------------------------------------------------------------
* stage1.sp  Input-stage gain in the chain at maximum gain
* ----------------------------------------------------------------------------
* Only the input stage comes from the configuration, so every other block is
* included here from its schematic.
.include circuits/ptat_core.sp
.include circuits/ref_current.sp
.include circuits/squarer.sp
.include circuits/ctrl_divider.sp
.include circuits/ctrl_pair.sp
.include circuits/span_select.sp
.include circuits/steering.sp
.include circuits/stage_bias.sp
.include circuits/dvdd_detect.sp
.include circuits/level_shifter.sp
.include circuits/code_dac.sp
.include circuits/mode_switch.sp
.include circuits/gain_stage.sp
.include benches/parts/fixture.sp
.include benches/parts/controls.sp

* The drawn stages' corners carry no logic supply. DVDD only has to be valid
* here, where the logic is held in reset and the amplifier follows VCTRL.
.param dvdd = 1.2
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1

* ----------------------------------------------------------------------------
* Drawn gain stages' extracted wiring
* ----------------------------------------------------------------------------
* The gain stages run here from their schematic, which has no wiring. Each
* port net gets the total extracted capacitance of that port in the drawn
* cell (coupling to its differential partner counted twice), so that stage 1
* sees no lighter load than in the drawn chain. Each input also carries the
* 21.3 fF of its base node, seen through the 3 pF coupling capacitor.
CWS2_INP   xdut.o1p   0  44.4f
CWS2_INN   xdut.o1n   0  44.5f
CWS2_OUTP  xdut.o2p   0  13.1f
CWS2_OUTN  xdut.o2n   0  13.1f
CWS3_INP   xdut.o2p   0  44.4f
CWS3_INN   xdut.o2n   0  44.5f
CWS3_OUTP  rfop       0  13.1f
CWS3_OUTN  rfon       0  13.1f
CWS23_VB   xdut.vb    0  9.0f
CWS23_VBHI xdut.vbhi  0  7.3f
CWS23_VBLO xdut.vblo  0  15.9f

.control
set filetype=ascii
alter VCTRLS dc = 2.2
ac lin 13 950e6 2150e6

* stage-1 output across the stage-2 input
let vout = v(xdut.o1p) - v(xdut.o1n)
write stage1.raw vout
.endc
.end
