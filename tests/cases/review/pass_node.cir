* NMOS pass node against its DC level, ss, 1.08 V, -40 C
.lib cornerMOSlv.lib mos_ss
.temp -40
.options method=gear

vdd vdd 0 1.08
vin in 0 pwl(0 0 1n 0 1.05n 1.08)
* narrowest NMOS pass device, gate tied high, into a restoring inverter's input
xpass in vdd out 0 sg13_lv_nmos w=0.30u l=0.13u
xn y out 0 0 sg13_lv_nmos w=0.30u l=0.13u
xp y out vdd vdd sg13_lv_pmos w=0.30u l=0.13u
cload y 0 2f

.control
set num_threads=1
tran 5p 6.1n
meas tran out_5ns find v(out) at=6.05n
meas tran y_5ns find v(y) at=6.05n
alter vin dc=1.08
op
print v(out) v(y)
echo "pass_node done"
.endc
.end
