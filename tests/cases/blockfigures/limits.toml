# Corners and rows of the carry-chain cases, as in a signoff limits file

kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "fx_high"
figure = "fx.high_pct"
min = 95
unit = "%"
cell = "tiny_fx_1"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "fx_carry"
figure = "fx.carry_ps"
max = 200
unit = "ps"
cell = "tiny_fx_1"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "fx_carry_150"
figure = "fx.carry_ps"
max = 200
unit = "ps"
cell = "tiny_fx_1"
at = {temp = [150]}
stretch = true
