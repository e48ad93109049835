* Echlo phase-frequency detector: tristate, kit flip-flops, delayed NAND reset
.subckt pfd vdd vss ref fb up dn upb dnb updn en

* flip-flops, D tied high
xffu ref vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
xffd fb vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1

* reset: NAND, RC delay, enable gate
* About two thirds of the delay is the RC, which spreads less over the corners than the gates do: the
* delay runs from 167 ps (fast) to 258 ps (slow), where six inverters ran from 132 to 217 ps. MIM in place of
* the gate capacitance spread more, because the kit moves MIM and poly with the process corner.
xnand qu qd vss vss vdd vdd both sky130_fd_sc_hd__nand2_1
xd1 both vss vss vdd vdd d1 sky130_fd_sc_hd__inv_1
xrd d1 rc vss sky130_fd_pr__res_xhigh_po w=0.69 l=3  ; 9.4 kOhm
xcd vdd rc vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; gate capacitance, inverted while rc rises to the trip point
xd2 rc vss vss vdd vdd dly sky130_fd_sc_hd__inv_1
xand dly en vss vss vdd vdd rstb sky130_fd_sc_hd__and2_1

* lock detector tap, taken before the drivers to keep their loads equal
xor qu qd vss vss vdd vdd updn sky130_fd_sc_hd__or2_1

* up driver: inverter to up, always-on transmission gate to upb
* The gate matches one inverter delay, so up and upb cross near mid-rail.
xmu1n nu qu vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmu1p nu qu vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xmu2n up nu vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xmu2p up nu vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
xmutn upb vdd nu vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmutp upb vss nu vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* dn driver, same as up
xmd1n nd qd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmd1p nd qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xmd2n dn nd vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xmd2p dn nd vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
xmdtn dnb vdd nd vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmdtp dnb vss nd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* wiring
cw_qu qu vss 2f
cw_qd qd vss 2f
cw_rc rc vss 1f
cw_rstb rstb vss 3f
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
.ends pfd
