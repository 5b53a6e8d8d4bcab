* Humsteer compression bench
* ----------------------------------------------------------------------------
* compression.sp  Input compression at minimum gain, 1550 MHz
* ----------------------------------------------------------------------------
.include benches/parts/fixture.sp
.include benches/parts/controls.sp
VCC  vcc 0 {vdd}
VSIG sig 0 dc 0 sin(0 0.01 1.55e9)
.param level_ns = 5.2
.csparam level_ns = {level_ns}

.control
set filetype=ascii
alter VCTRLS dc = 0.2
echo "levels" > levels.txt
compose levels values (-20) (-12) (-8) (-6) (-4) (-3) (-2) (-1) (0) (1) (2) (3) (4) (5) (6) (7) (8) (9) (10) (11) (12)

* Open-circuit amplitude for an available power P into 75 ohm: 2 sqrt(2 75 P).
* Each level starts again from the operating point, so level_ns must cover
* the stage coupling's settling as well as the cycles that are measured.
let stop = level_ns*1e-9
let k = 0
while k < length(levels)
  let dbm = levels[k]
  let amplitude = 2*sqrt(2*75*1e-3*10^(dbm/10))
  alter @VSIG[sin] = [ 0 $&amplitude 1.55e9 ]
  tran 5p $&stop 0 5p
  let vout = v(xmix.bp) - v(xmix.bn)
  set index = "$&k"
  write comp{$index}.raw vout v(rfip) v(rfin) v(xdut.vbhi) v(xdut.vblo)
+ v(xdut.o1p) v(xdut.o1n) v(xdut.xs1.ehi) v(xdut.xs1.elop) v(xdut.xs1.elon) v(xdut.xs1.etail)
+ v(xdut.o2p) v(xdut.o2n) v(xdut.xs2.ehi) v(xdut.xs2.elop) v(xdut.xs2.elon) v(xdut.xs2.etail)
+ v(rfop) v(rfon) v(xdut.xs3.ehi) v(xdut.xs3.elop) v(xdut.xs3.elon) v(xdut.xs3.etail)
  echo "$&k $&dbm" >> levels.txt
  let k = k + 1
end
.endc
.end
