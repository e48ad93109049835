cml2cmos block bench: delay, duty cycle and current at 650 MHz and 1.3 GHz

.subckt converter vdd vss inp inn out rst en ib
x1 vdd vss inp inn out rst en ib cml2cmos
.ends converter

.include $ROOT/benches/blocks/converter.inc
.end
