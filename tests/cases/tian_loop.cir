tian probe check on a VCCS loop with an RC feedback divider

* the first run drives vprobe and the second drives iprobe
* the + terminal of vprobe sits on the probe node, where iprobe injects

gamp out 0 in 0 1m
rout out 0 100k
cout out 0 10p

vprobe probe out dc 0 ac 1
iprobe 0 probe dc 0 ac 0

rtop probe in 100k
rbottom in 0 100k
cbottom in 0 0.5p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 50 1 1g
wrdata tian_run1.dat v(probe) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 1g
wrdata tian_run2.dat v(probe) i(vprobe)
.endc

.end
