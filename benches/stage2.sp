* Humsteer second-stage gain bench
* ----------------------------------------------------------------------------
* stage2.sp  Second-stage gain in the chain at maximum gain
* ----------------------------------------------------------------------------
* Only the gain stage comes from the configuration, so every other block is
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
.include circuits/input_stage.sp
.include benches/parts/fixture.sp
.include benches/parts/controls.sp

* The drawn stages' corners carry no logic supply. DVDD only has to be valid
* here, where the logic is held in reset and the amplifier follows VCTRL.
.param dvdd = 1.2
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1

* ----------------------------------------------------------------------------
* Drawn input stage's extracted wiring
* ----------------------------------------------------------------------------
* The input stage runs here from its schematic, which has no wiring. Each
* port net gets the total extracted capacitance of that port in the drawn
* cell (coupling to its differential partner counted twice), so that stage 2
* is driven and loaded as in the drawn chain.
CWS1_INP   rfip       0  19.1f
CWS1_INN   rfin       0  19.3f
CWS1_OUTP  xdut.o1p   0  16.7f
CWS1_OUTN  xdut.o1n   0  16.6f
CWS1_VB    xdut.vb    0  7.6f
CWS1_VBHI  xdut.vbhi  0  5.8f
CWS1_VBLO  xdut.vblo  0  9.9f

.control
set filetype=ascii
alter VCTRLS dc = 2.2
ac lin 13 950e6 2150e6

* stage-2 input and output
let vin = v(xdut.o1p) - v(xdut.o1n)
let vout = v(xdut.o2p) - v(xdut.o2n)
write stage2.raw vin vout
.endc
.end
