* Humsteer input-stage gain bench
* ----------------------------------------------------------------------------
* stage1.sp  Input-stage gain in the chain at maximum gain
* ----------------------------------------------------------------------------
* The configuration supplies the input stage alone, so every other block and
* the top cell come from their schematics here.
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
alter VCTRLS dc = 2.2
ac lin 13 950e6 2150e6

* Stage-1 output into the stage-2 load, over the source's available voltage
let stage = 20*log10(abs(v(xdut.o1p) - v(xdut.o1n))/0.5)
let worst = vecmin(stage)
echo "gain_db = $&worst"
.endc
.end
