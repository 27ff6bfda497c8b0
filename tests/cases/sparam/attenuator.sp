6 dB pi attenuator in 50 ohm, S parameters written with wrdata

* Ports of 50 ohm on both sides
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50

* Pad of S21 = 0.5, shunt 150 ohm and series 37.5 ohm
r1 in 0 150
r2 in out 37.5
r3 out 0 150

.control
set num_threads=1
sp dec 10 10e6 60e9
set wr_singlescale
set wr_vecnames
wrdata s.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
