* Bench driver: a CML stage in place of the tank, from a sine source at the oscillator's frequency
* The stage swings each side 1 V below vdd, about the tank's own swing, into D1's clock coupling.
.subckt div_driver vdd vss sp sn outp outn
* tail, 2 mA from a 50 uA reference
ibias vdd tb 50u
xmref tb tb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail tail tb vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=12.325 pd=90.28 ps=95.92
* pair: 0.4 V of drive steers the whole tail
xmp outn sp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn outp sn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* loads, 500 Ohm: 1 V at 2 mA
xrp vdd outp vss sky130_fd_pr__res_high_po w=2 l=1.3
xrn vdd outn vss sky130_fd_pr__res_high_po w=2 l=1.3
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends div_driver
