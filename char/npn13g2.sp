* npn13G2 gm/IC and fT characterisation
* ----------------------------------------------------------------------------
* npn13g2.sp  npn13G2 unit gm/IC, fT and beta sweep
* ----------------------------------------------------------------------------
VC  c 0 1.0
VB  b 0 0.8
XQ  c b 0 0 npn13G2 Nx=1

.control
let k = 0
while k < 26
  let vbe = 0.62 + k*0.015
  alter VB dc = vbe
  op
  let ic = -i(VC)
  let ib = -i(VB)
  echo "op vbe=$&vbe ic=$&ic ib=$&ib"
  alter VB dc = vbe + 0.0005
  op
  let ic = -i(VC)
  echo "op2 vbe=$&vbe ic=$&ic"
  alter VB dc = vbe
  alter VB ac = 1
  ac lin 1 2e9 2e9
  let h21 = mag(i(VC))/mag(i(VB))
  let ft = h21*2e9
  echo "ac vbe=$&vbe ft=$&ft"
  alter VB ac = 0
  let k = k + 1
end
.endc
.end
