* Known answer for post_sp.py (two-port, written by ngspice's wrs2p): 50 ohm in series from
* port 1 to port 2, 200 ohm from port 2 to ground. By hand: S11 = 2/7, S22 = 1/7, S21 = S12 = 4/7;
* Delta = 2/49 - 16/49 = -2/7; |S22 - Delta conj(S11)| = 1/7 + 4/49 = 11/49; |S12 S21| = 16/49;
* mu = (1 - 4/49) / (27/49) = 45/27 = 1.6667 at every frequency; s21 = 20 log10(4/7) = -4.861 dB.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
R1 p1 p2 50
R2 p2 0 200
.csparam Rbase=50
.sp lin 599 0.1e9 30e9
.control
set num_threads=1
run
wrs2p sp.s2p
.endc
.end
