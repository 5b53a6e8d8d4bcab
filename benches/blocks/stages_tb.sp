stages_tb  Signal chain of the three stages between balun and mixer
* ----------------------------------------------------------------------------
* stages_tb.sp  Signal chain gain, noise and headroom
* ----------------------------------------------------------------------------
.include circuits/input_stage.sp
.include circuits/gain_stage.sp
.include benches/parts/source.sp
.include benches/parts/mixer.sp

* ----------------------------------------------------------------------------
* supply and stage bias stand-in
* ----------------------------------------------------------------------------
Vcc    vcc   0     dc {vdd}
* VB sits 0.12*VCC + 0.14 V*T/300 K below VCC, 2.06 V at 2.5 V and 27 C.
Bvb    vb    0     v = 0.88*v(vcc) - 0.14*(temper+273.15)/300.15

* ----------------------------------------------------------------------------
* tail reference stand-in
* ----------------------------------------------------------------------------
* A PTAT voltage over a kit rsil sets IREFT = 250 uA PTAT over rsil, as the
* bias core will. Unity buffers copy each reference collector to its base line,
* so the reference runs at its exact share and supplies no tail base current.
Bptat  vptat 0     v = 0.4*(temper+273.15)/300.15
XRPTAT vptat vsense 0 rsil w=1u l=232u
Vsense vsense 0    dc 0
Vx     xshare 0    dc 0.999
Bhi    vcc   chi   i = v(xshare)*i(Vsense)
Blo    vcc   clo   i = (1 - v(xshare))*i(Vsense)
XQRH   chi   vbhi  eref 0 npn13G2 Nx=1
XQRL   clo   vblo  eref 0 npn13G2 Nx=1
XRREF  eref  0     0 rsil w=1u l=232u
Ehi    vbhi  0     chi 0 1
Elo    vblo  0     clo 0 1

* ----------------------------------------------------------------------------
* source
* ----------------------------------------------------------------------------
* -2 dBm available from 75 ohm is 0.615 V peak open circuit. AC magnitude 2 makes
* the available voltage 1 V.
Vs     s0    0     dc 0 ac 2 sin(0 0.615 1.55e9)
Rs     s0    src   75
Xsrc   src   rfp   rfn   rfsource

* ----------------------------------------------------------------------------
* chain
* ----------------------------------------------------------------------------
X1     vcc 0 rfp rfn vb vbhi vblo o1p o1n input_stage
X2     vcc 0 o1p o1n vb vbhi vblo o2p o2n gain_stage
X3     vcc 0 o2p o2n vb vbhi vblo o3p o3n gain_stage
Xmix   o3p o3n vcc 0 mixerload

Btemp  tk    0     v = temper

.control
set noaskquit

* ----------------------------------------------------------------------------
* least VCE at both ends
* ----------------------------------------------------------------------------
set vce_min = 10
foreach x 0.999 0.001
  alter Vx dc = $x
  op
  foreach s 1 2 3
    let vlist = vector(7)
    let vlist[0] = v(o{$s}n) - v(x{$s}.ehi)
    let vlist[1] = v(o{$s}p) - v(x{$s}.ehi)
    let vlist[2] = v(o{$s}n) - v(x{$s}.elop)
    let vlist[3] = v(o{$s}p) - v(x{$s}.elon)
    let vlist[4] = v(x{$s}.ehi) - v(x{$s}.etail)
    let vlist[5] = v(x{$s}.elop) - v(x{$s}.etail)
    let vlist[6] = v(x{$s}.elon) - v(x{$s}.etail)
    let lowest = minimum(vlist)
    if lowest < $vce_min
      set vce_min = "$&lowest"
    end
  end
  destroy all
end

* ----------------------------------------------------------------------------
* source resistor at 290 K
* ----------------------------------------------------------------------------
op
let source_dtemp = 16.85 - v(tk)
alter Rs dtemp = $&source_dtemp
destroy all

* ----------------------------------------------------------------------------
* gain at both ends
* ----------------------------------------------------------------------------
alter Vx dc = 0.999
ac lin 13 950e6 2150e6
let gain_db = db(v(xmix.bp, xmix.bn))
let lowest = minimum(gain_db)
set gain_max_db = "$&lowest"
destroy all

alter Vx dc = 0.001
ac lin 13 950e6 2150e6
let gain_db = db(v(xmix.bp, xmix.bn))
let highest = maximum(gain_db)
set gain_min_db = "$&highest"
let mid = gain_db[6]
set gain_1550 = "$&mid"
destroy all

* ----------------------------------------------------------------------------
* large signal at minimum gain
* ----------------------------------------------------------------------------
tran 2p 20n
linearize v(xmix.bp) v(xmix.bn) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(x1.ehi) v(x1.elop) v(x1.elon) v(x1.etail) v(x2.ehi) v(x2.elop) v(x2.elon) v(x2.etail) v(x3.ehi) v(x3.elop) v(x3.elon) v(x3.etail)
set vce_max = 0
foreach s 1 2 3
  let vlist = vector(7)
  let vlist[0] = maximum(v(o{$s}n) - v(x{$s}.ehi))
  let vlist[1] = maximum(v(o{$s}p) - v(x{$s}.ehi))
  let vlist[2] = maximum(v(o{$s}n) - v(x{$s}.elop))
  let vlist[3] = maximum(v(o{$s}p) - v(x{$s}.elon))
  let vlist[4] = maximum(v(x{$s}.ehi) - v(x{$s}.etail))
  let vlist[5] = maximum(v(x{$s}.elop) - v(x{$s}.etail))
  let vlist[6] = maximum(v(x{$s}.elon) - v(x{$s}.etail))
  let highest = maximum(vlist)
  if highest > $vce_max
    set vce_max = "$&highest"
  end
end

* Fundamental over the last 15 periods (9.68 ns), after the start-up step.
let window = time ge 10.32e-9
let phase = 2*pi*1.55e9*time
let vout = v(xmix.bp) - v(xmix.bn)
let in_phase = 2*mean(vout*cos(phase)*window)/mean(window)
let quadrature = 2*mean(vout*sin(phase)*window)/mean(window)
let compression = $gain_1550 - db(sqrt(in_phase^2 + quadrature^2)/0.3075)
set comp_db = "$&compression"
destroy all

* ----------------------------------------------------------------------------
* noise at maximum gain
* ----------------------------------------------------------------------------
alter Vx dc = 0.999
noise v(xmix.bp, xmix.bn) Vs lin 1 2.15e9 2.15e9
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*75))

echo "gain_max_db = $gain_max_db"
echo "gain_min_db = $gain_min_db"
echo "nf_db = $&nf"
echo "comp_m2dbm_db = $comp_db"
echo "vce_max_v = $vce_max"
echo "vce_min_v = $vce_min"
.endc
.end
