rc low-pass that writes rc_lowpass_ac.txt, a complex wrdata case for the readers
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1n
.control
set wr_singlescale
set wr_vecnames
ac lin 3 1e5 1e6
wrdata rc_lowpass_ac.txt v(b) v(a)
.endc
.end
