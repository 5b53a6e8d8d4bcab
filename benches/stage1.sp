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
.include circuits/gain_stage.sp
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 ac 1

.control
set filetype=ascii
alter VCTRLS dc = 2.2
ac lin 13 950e6 2150e6

* stage-1 output across the stage-2 input
let vout = v(xdut.o1p) - v(xdut.o1n)
write stage1.raw vout
.endc
.end
