* Differential tank coil, pi model
.subckt coil vss p n

* series branch
* 1.2 nH differential; 1.96 Ohm gives Q = 2*pi*2.6 GHz*1.2 nH/R = 10, split evenly so the model stays symmetric
rsp p lp 0.98
lcoil lp ln 1.2n
rsn ln n 0.98

* oxide and substrate at each end
* Two turns of 10 um met5 on a 200 um octagon: about 11000 um2 at 6.3 aF/um2 plus 2200 um of edge at
* 39 aF/um gives 160 fF, half at each end.
coxp p sp 80f
coxn n sn 80f
* Spreading resistance of the lightly doped substrate under the coil to its ground ring
rsubp sp vss 600
rsubn sn vss 600
.ends coil
