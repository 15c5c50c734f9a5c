two 1 kohm resistors in parallel at node a, each giving half of its 4 kT R at 27 C
r1 a 0 1k
r2 in a 1k
v1 in 0 dc 0 ac 1
.control
noise v(a) v1 dec 1 100 1k 1
setplot previous
set filetype=binary
write resistor_noise_binary.raw
set filetype=ascii
write resistor_noise_ascii.raw
.endc
.end
