* toyaoi_1, a made-up cell whose ports are out of the usual order
.subckt toyaoi_1 VSS B1 Y VDD A2 A1
.ends toyaoi_1
