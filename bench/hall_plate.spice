.subckt hall_plate pa pb pc pd bfield params: s=100

* terminal current probes
vprobe_a pa inner_a 0
vprobe_b pb inner_b 0
vprobe_c pc inner_c 0
vprobe_d pd inner_d 0

* hall emf from the neighbours' currents
* The field is in mT and a quarter of S goes to each terminal, hence s/4000.
bemf_a inner_a arm_a v = {s/4000} * v(bfield) * (i(vprobe_d) - i(vprobe_b))
bemf_b inner_b arm_b v = {s/4000} * v(bfield) * (i(vprobe_a) - i(vprobe_c))
bemf_c inner_c arm_c v = {s/4000} * v(bfield) * (i(vprobe_b) - i(vprobe_d))
bemf_d inner_d arm_d v = {s/4000} * v(bfield) * (i(vprobe_c) - i(vprobe_a))

* arms, 1% imbalance in pa-pb
rarm_ab arm_a arm_b 2.02k
rarm_bc arm_b arm_c 2k
rarm_cd arm_c arm_d 2k
rarm_da arm_d arm_a 2k

* terminal capacitance
* The capacitors sit outside the probes, so that only the plate's conduction current drives the emf.
cterm_a pa 0 0.3p
cterm_b pb 0 0.3p
cterm_c pc 0 0.3p
cterm_d pd 0 0.3p

.ends hall_plate
