* two resistors in parallel, the deck that writes noise_two_resistors.raw (ngspice -b noise_two_resistors.sp)
Iin 0 out dc 0 ac 1
R1 out 0 1k
R2 out 0 3k
.control
set filetype=ascii
noise v(out) iin dec 1 1e3 1e6 1
setplot noise1
write noise_two_resistors.raw
.endc
.end
