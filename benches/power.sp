* Humsteer power bench
* ----------------------------------------------------------------------------
* power.sp  Supply power after a supply ramp at three control settings
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls_ramp.sp
VCC  vcc 0 pwl(0 0 1u {vdd})
VSIG sig 0 dc 0

.control
echo "power" > power.txt

* A source's dc value sets the transient's first operating point, so every
* ramped source is set to 0 V there and each run starts from an unpowered
* chip.
alter @VREFS[dc] = 0
alter @VCTRLS[dc] = 0
alter @VMIXCC[dc] = 0
alter @VMIXB[dc] = 0
alter @VDVDD[dc] = 0

let j = 0
while j < 3
  let vc = 0.2 + 1.0*j
  alter @VCTRLS[pwl] = [ 0 0 0.9u $&vc ]
  tran 20n 15u
  meas tran supply avg i(VCC) from=12u to=15u
  meas tran level avg v(vcc) from=12u to=15u
  meas tran logic avg i(VDVDD) from=12u to=15u
  meas tran logic_level avg v(dvdd) from=12u to=15u
  echo "$&vc $&level $&supply $&logic_level $&logic" >> power.txt
  let j = j + 1
end
.endc
.end
