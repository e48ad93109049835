Echlo coil: Q and inductance of the whole pi model between p and n

xcoil 0 p n coil

* 1 A differential test current, p and n each through 1 GOhm to ground for the operating point
iac n p dc 0 ac 1
rp p 0 1g
rn n 0 1g

.control
set num_threads=1
ac lin 3 2.5g 2.7g
let z = v(p) - v(n)
let q = imag(z) / real(z)
let l_nh = imag(z) / (2 * pi * frequency) * 1e9
let r_ohm = real(z)
meas ac q_2g6 find q at=2.6g
meas ac l_2g6_nh find l_nh at=2.6g
meas ac r_2g6_ohm find r_ohm at=2.6g
meas ac q_2g5 find q at=2.5g
meas ac q_2g7 find q at=2.7g
.endc
.end
