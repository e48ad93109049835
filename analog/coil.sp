* Differential tank coil, pi model
.subckt coil vss p n

* series branch
* 1.2 nH differential. 1.82 Ohm sets Q = 10 at 2.6 GHz for the whole model between p and n, the shunt
* branches included (they alone pull 1.96 Ohm down to Q = 9.3); split evenly so the model stays symmetric
rsp p lp 0.911
lcoil lp ln 1.2n
rsn ln n 0.911

* oxide and substrate at each end
* Two turns of 10 um met5 on a 200 um octagon: about 11000 um2 at 6.3 aF/um2 plus 2200 um of edge at
* 39 aF/um gives 160 fF, half at each end.
coxp p sp 80f
coxn n sn 80f
* Spreading resistance of the lightly doped substrate under the coil to its ground ring
rsubp sp vss 600
rsubn sn vss 600
.ends coil
