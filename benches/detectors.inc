* detector model: photocurrent with 10 Mohm and 0.5 pF to the common at vdet
.subckt detector det com iph=0 shunt_noise=1
Iph det com {iph}
Rsh det com 10meg noisy={shunt_noise}
Cdet det com 0.5p
.ends detector
