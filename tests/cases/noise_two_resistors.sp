* two resistors in parallel, the deck from which tests/test_noise_measure.py writes its raw file at test time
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
