* Ideal charge pump with a one-sided bleed
.subckt cp_ideal vdd vss up dn out icp=133u bleed=0.12
* Each switch conducts in proportion to its gate over the supply, so equal UP and DN
* edges give a charge of exactly icp times their spacing.
bpump vss out i = icp*(min(max(v(up,vss)/v(vdd,vss), 0), 1) - min(max(v(dn,vss)/v(vdd,vss), 0), 1))
+ - bleed*icp
.ends cp_ideal
