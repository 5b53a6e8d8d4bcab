* ----------------------------------------------------------------------------
* source.sp  Lattice balun and match from 75 ohm source
* ----------------------------------------------------------------------------
* Ports: SRC (75 ohm single-ended, the bench's source sits between SRC and
* GND), RFP RFN (differential output into the 150 ohm on-chip termination).

* ----------------------------------------------------------------------------
* balun inductor, Q of 9.4 to 10.3 over 950 to 2150 MHz
* ----------------------------------------------------------------------------
* A series loss alone gives a Q that grows with frequency, and a parallel one
* a Q that falls, so the two together hold Q near its peak of
* 1 / (2 sqrt(RS/RP)) = 10.3 at wL = sqrt(RS RP). That point is 1420 MHz,
* near the geometric centre of the band. The resistors are plain and noise at
* the corner's temperature.
.subckt balun_inductor A B
L1     A     M     12n
RS     M     B     5.2
RP     A     B     2.2k
.ends balun_inductor

.subckt rfsource SRC RFP RFN

* ----------------------------------------------------------------------------
* lattice balun
* ----------------------------------------------------------------------------
* wL = 1/wC = 112 ohm at 1.45 GHz, near sqrt(75 * 150), and the values were
* trimmed for the flattest step-up over 950 to 2150 MHz into the stage input.
XLSP   SRC   PA    balun_inductor
CSN    SRC   NA    1.1p
CGP    0     PA    1.1p
XLGN   0     NA    balun_inductor

* ----------------------------------------------------------------------------
* DC blocks
* ----------------------------------------------------------------------------
* The lattice shorts both outputs to ground at DC, so these caps keep it off
* the on-chip input bias.
CBP    PA    RFP   47p
CBN    NA    RFN   47p

.ends rfsource
