* wrdata_pulse.txt, trimmed to the v(a) rising edge around 125 ps
v1 a 0 pulse(0 1 100p 50p 50p 200p 500p)
r1 a b 1k
c1 b 0 100f
.control
tran 1p 1n
set wr_singlescale
set wr_vecnames
wrdata out.txt v(a) v(b) i(v1)
.endc
.end
