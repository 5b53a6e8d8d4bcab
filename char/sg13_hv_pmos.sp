* sg13_hv_pmos gm/ID characterisation
* ----------------------------------------------------------------------------
* sg13_hv_pmos.sp  sg13_hv_pmos gm/ID sweep at W 10 um, L 1u
* ----------------------------------------------------------------------------
VD  d 0 -1.25
VG  g 0 0
XM  d g 0 0 sg13_hv_pmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u

.control
dc VG 0 -2.5 -0.01
let id = abs(i(VD))
let gm = abs(deriv(id))
wrdata sweep.dat id gm
.endc
.end
