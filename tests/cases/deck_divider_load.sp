.subckt divider_load node ground
Cload node ground 1p
.ends divider_load
