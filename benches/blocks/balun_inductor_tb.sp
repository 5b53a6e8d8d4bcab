* Humsteer balun inductor testbench
* ----------------------------------------------------------------------------
* balun_inductor_tb.sp  Q of the bench balun's inductor over the band
* ----------------------------------------------------------------------------
.include benches/parts/source.sp

IDRV   0     a     dc 0 ac 1
XL     a     0     balun_inductor

.control
ac lin 13 950e6 2150e6
let q = imag(v(a)) / real(v(a))
print q
let q_min = minimum(q)
let q_max = maximum(q)
echo "q_min = $&q_min"
echo "q_max = $&q_max"
.endc
.end
