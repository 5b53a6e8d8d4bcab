* ----------------------------------------------------------------------------
* source.sp  Lattice balun and match from 75 ohm source
* ----------------------------------------------------------------------------
* Ports: SRC (75 ohm single-ended, the bench's source sits between SRC and
* GND), RFP RFN (differential output into the 150 ohm on-chip termination).
.subckt rfsource SRC RFP RFN

* ----------------------------------------------------------------------------
* lattice balun
* ----------------------------------------------------------------------------
* wL = 1/wC = 112 ohm at 1.45 GHz, near sqrt(75 * 150), and the values were
* trimmed for the flattest step-up over 950 to 2150 MHz into the stage input.
* Every inductor carries its Q = 10 at 1550 MHz as series resistance.
LSP    SRC   PL    12n
RLSP   PL    PA    11.69
CSN    SRC   NA    1.1p
CGP    0     PA    1.1p
LGN    0     NL    12n
RLGN   NL    NA    11.69

* ----------------------------------------------------------------------------
* DC blocks
* ----------------------------------------------------------------------------
* The lattice shorts both outputs to ground at DC, so these caps keep it off
* the on-chip input bias.
CBP    PA    RFP   47p
CBN    NA    RFN   47p

.ends rfsource
