linear network with one transfer of each sign to the I output, and a Q output beside it
* a current from a to b lowers v(i_p,i_n) by 8 kohm, one from c to d raises it by 4 kohm
ra a 0 1k
rb b 0 1k
rc c 0 2k
rd d 0 2k
gab i_n i_p a b 2m
gcd i_p i_n c d 0.5m
rip i_p 0 1k
rin i_n 0 1k
rqp q_p 0 1k
rqn q_n 0 1k
vin in 0 dc 0 ac 1
rsource in 0 1k
.include sign_probes.spice
.control
noise v(i_p,i_n) vin dec 1 100 1k 1
setplot previous
set filetype=binary
write sign_probes_i.raw
.endc
.end
