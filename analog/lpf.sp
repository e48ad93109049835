* Echlo loop filter: passive third order, C1 R1 || C2 at vcp, R3 C3 to vctrl
.subckt lpf vss vcp vctrl

* R1 11 kOhm: xhigh_po 1.41 um wide, 2 kOhm/sq body plus two heads of about 68 Ohm
xr1 vcp zero vss sky130_fd_pr__res_xhigh_po w=1.41 l=7.41

* C1 120 pF: twelve 10 pF MIM plates of 70.56 um square, top plate on the resistor side
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1e zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1f zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1g zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1h zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1i zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1j zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1k zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc1l zero vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* C2 3 pF: one MIM plate, 38.58 um square
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

* R3 8 kOhm: xhigh_po 1.41 um wide. The varactors load vctrl with 1.7 to 2.7 pF (model bench, slow), not the
* 0.6 pF first planned, so 15 kOhm put the third pole near 2 MHz and left 49.8 deg at slow; 8 kOhm puts it near
* 4 MHz, and the reference spur keeps over 20 dB of margin
xr3 vcp vctrl vss sky130_fd_pr__res_xhigh_po w=1.41 l=5.24

* C3 1.5 pF: one MIM plate, 27.24 um square, in parallel with the varactor load
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* wiring
cw_vcp vcp vss 30f
cw_zero zero vss 40f
cw_vctrl vctrl vss 20f
.ends lpf
