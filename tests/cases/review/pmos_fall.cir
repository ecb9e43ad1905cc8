* PMOS pass node driven low, ss, 1.08 V, -40 C
.lib cornerMOSlv.lib mos_ss
.temp -40
.options method=gear

vdd vdd 0 1.08
vin in 0 pwl(0 1.08 1n 1.08 1.05n 0)
* narrowest PMOS pass device, gate tied low, as the SERF carry passes CI
xpass in 0 out vdd sg13_lv_pmos w=0.30u l=0.13u
xn y out 0 0 sg13_lv_nmos w=0.30u l=0.13u
xp y out vdd vdd sg13_lv_pmos w=0.30u l=0.13u

.control
set num_threads=1
tran 5p 6.1n
meas tran out_5ns find v(out) at=6.05n
meas tran fall_50 when v(out)=0.54 fall=1
alter vin dc=0
op
print v(out)
echo "pmos_fall done"
.endc
.end
