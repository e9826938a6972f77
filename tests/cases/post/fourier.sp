* diode clipper with a known THD, for the fourier parser tests
v1 in 0 sin(0 1 1meg)
r1 in out 1k
d1 out 0 dmod
.model dmod d
.control
tran 1n 5u
let vod = v(out)
fourier 1meg vod
wrdata wave.txt vod v(in)
.endc
.end
