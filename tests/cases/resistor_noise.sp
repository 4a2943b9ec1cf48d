noise of one 10 kOhm resistor, plain and through the noise bench's NTF1 differentiator
v1 in 0 dc 0 ac 1
r1 in a 10k
gntf 0 ntf a 0 1m
lntf ntf 0 10u
.temp 27
.control
set num_threads=1
set filetype=ascii
noise v(a) v1 dec 10 990.6 6.25meg 1
setplot noise1
write white.raw all
noise v(ntf) v1 dec 10 990.6 6.25meg 1
setplot noise3
write shaped.raw all
noise v(a) v1 dec 10 1k 6.25meg 1
setplot noise5
write short.raw all
.endc
.end
