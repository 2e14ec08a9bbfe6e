* resistor divider whose share is a parameter
.include header.spice
.include cells.spice
.include deck_divider_load.sp

.param share = 0.5
Vtop top 0 {vdd}
Rtop top out {(1 - share)*10k}
Rbottom out 0 {share*10k}
* LOAD
Xload out 0 divider_load
* END LOAD

.control
set wave = deck_divider.txt
tran 0.1n 2n
meas tran level avg v(out) from=1n to=2n
set wr_singlescale
set wr_vecnames
wrdata $wave v(out)
echo anktune_deck_complete
.endc

.end
