Hall plate bench model check

.include ../../bench/hall_plate.spice
.temp 27

vfield bfield 0 dc 10

* phase 0, pa to pc
ibias_h0 0 h0_pa dc 0.4m
xplate_h0 h0_pa h0_pb 0 h0_pd bfield hall_plate

* phase 1, pb to pd
ibias_h1 0 h1_pb dc 0.4m
xplate_h1 h1_pa h1_pb h1_pc 0 bfield hall_plate

* phase 2, pc to pa
ibias_h2 0 h2_pc dc 0.4m
xplate_h2 0 h2_pb h2_pc h2_pd bfield hall_plate

* phase 3, pd to pb
ibias_h3 0 h3_pd dc 0.4m
xplate_h3 h3_pa 0 h3_pc h3_pd bfield hall_plate

* phase 0 for noise, bias terminals held by ideal sources
vhold noise_pa 0 dc 0.8 ac 1
xplate_noise noise_pa noise_pb 0 noise_pd bfield hall_plate

.control
set num_threads=1

foreach field 10 0
  alter vfield dc = $field
  op
  let vsense_h0_b$field = v(h0_pb) - v(h0_pd)
  let vsense_h1_b$field = v(h1_pa) - v(h1_pc)
  let vsense_h2_b$field = v(h2_pd) - v(h2_pb)
  let vsense_h3_b$field = v(h3_pc) - v(h3_pa)
  print vsense_h0_b$field vsense_h1_b$field vsense_h2_b$field vsense_h3_b$field
end

noise v(noise_pb, noise_pd) vhold lin 1 4meg 4meg
let vnoise_h0_4meg = onoise_spectrum
print vnoise_h0_4meg
.endc

.end
