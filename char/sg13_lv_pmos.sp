* sg13_lv_pmos gm/ID characterisation
* ----------------------------------------------------------------------------
* sg13_lv_pmos.sp  sg13_lv_pmos gm/ID sweep at W 10 um, L 0.5u
* ----------------------------------------------------------------------------
VD  d 0 -0.6
VG  g 0 0
XM  d g 0 0 sg13_lv_pmos w=10u l=0.5u ad=3p as=3p pd=20.6u ps=20.6u

.control
dc VG 0 -1.2 -0.01
let id = abs(i(VD))
let gm = abs(deriv(id))
wrdata sweep.dat id gm
.endc
.end
