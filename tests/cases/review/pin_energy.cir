* Energy at a 5 fF input pin over a rise and a fall, tt, 1.2 V, 27 C
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options method=gear

vdrv vdrv 0 1.2
vsrc a 0 pulse(0 1.2 1n 50p 50p 4.95n 10n)
* driver on its own supply, pin reached through a 0 V ammeter
xdrv pin_in a vdrv 0 sg13g2_buf_1
vpin pin_in pin 0
cpin pin 0 5f

.control
set num_threads=1
tran 1p 11n
let p_pin = v(pin)*i(vpin)
let p_drv = -1.2*i(vdrv)
meas tran e_pin integ p_pin from=0.5n to=10.9n
meas tran e_pin_rise integ p_pin from=0.5n to=5.9n
meas tran e_drv integ p_drv from=0.5n to=10.9n
* the same walk with the pin unloaded
alter cpin=1e-18
tran 1p 11n
let p_drv = -1.2*i(vdrv)
meas tran e_drv_unloaded integ p_drv from=0.5n to=10.9n
echo "pin_energy done"
.endc
.end
